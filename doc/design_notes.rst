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

1.6 Driver leg nonlinearity and a one-sided ZQ search
-----------------------------------------------------
A leg with its NMOS near half of its resistance measured 233.6 ohm at 0.5 VDD
and 196.4 ohm at 0.25 VDD at the fast corner (code 4), so the driver was about
32 ohm at the 120 ohm low level, and the one-sided search added up to a 5.5 %
step.  Fix: six branches a leg (base and five binary trims), each a
res_generic_po of about four fifths of the branch in series with its NMOS, so
the code trims poly and NMOS spread together.  The leg now drops 1.5 to 5.9 %
from 0.5 to 0.2 VDDQ over the seven corners.  The search runs straight and
with swapped comparator inputs (new cell ``zq_swap``) and takes the floor of
the mean code, and the reference is 0.57 % of VDD high to centre rounding and
drop.  The pull-down after ZQ is 39.07, 39.29 and 40.92 ohm (typical, slow,
fast) and 38.27 to 41.29 ohm in five mismatch samples at each.  Runs: ``zq``
at the three corners with five samples, ``zq_leg`` at the seven corners
(schematic).

1.7 Released driver on the pin
------------------------------
The released driver added 369 fF at the slow corner.  Fix: folded devices
(nf=2), PMOS 2.2 times its NMOS.  It now adds 150, 161 and 172 fF (fast,
typical, slow).  The pull-up is 52.6 ohm at mid-rail at code 14 (typical),
against 40.7 ohm before, because it shares its branch's poly.  Runs: ``zq``
and ``driver`` at the typical corner, ``zq`` at slow and fast (schematic).

1.8 Rising pad edge left the line undriven
------------------------------------------
After note 1.4 the pull-up still waited for ``pdz0``, so on a rising pad edge
the pull-down let go before the pull-up took the line while the termination
current still flowed.  Through the line into 120 ohm the far-end rise crossed
the midpoint 64 ps after the fall (``edge`` bench, typical, ZQ code 10,
schematic).  At the slow corner the first step stalled near the trained
threshold, which matched the slow lane's 9 errors in 127 bits.  Fix:
break-before-make on the falling edge only.  The pull-up enable takes
``din_late``, one inverter after ``din_late_b``, so on a rise the pull-up turns
on as the pull-down turns off, while on a fall ``din`` turns the pull-up off at
once and the pull-down still waits for ``pu_g[0]``.  At the 25 % and 75 % gate
thresholds the pull-up is on 46 to 51 ps before the pull-down is off even at
fast_hot_low.  The last delay-line NMOS sets rise against fall.  At W = 1.0 um the far-end
skew was 3.8, 7.8 and 4.7 ps at typical, slow and fast with the odt at mid
trim, but 11.6 ps at slow once the ``edge`` bench took the trim code found at
the corner (13), because the slower termination moves the rise more than the
fall.  W = 0.8 um gave 6.0, 2.7 and 7.6 ps, and W = 0.9 um gives 0.5, 6.3
and 3.8 ps with the calibrated trim.  Runs: ``edge`` and ``predriver`` at the
three corners (schematic).

1.9 Predriver stages after the driver leg change
------------------------------------------------
With the new driver legs (note 1.6) the six 9.7 um bases slowed ``pd_g[0]`` to
156 ps at typical and 181 ps at slow, and the lighter pull-up trims gave 59 ps
edges.  Fix: a 16/5 final inverter on ``pd_g[0]``, smaller trim stages, and
pull-up NAND2 NMOS at three quarters of the ratio, so the fast-corner falls
stay above 60 ps.  Gate edges are 64 to 139 ps at all seven corners, and the
switched capacitance at code 31 fell from 1247 to 1121 fF at typical.  It is
still above 1 pF (1049 to 1177 fF, worst at fast_hot_low) and stays on the
pending list.  Run: ``predriver`` at the seven corners (schematic).

1.10 Pull-up at the pull-down's code, then calibrated at its launch point
-------------------------------------------------------------------------
The pull-up legs ran at the pull-down's code and measured 52.6 ohm, so a rise
launched about 5.6 % less than a fall, and a pull-up trimmed to 40 ohm at
0.5 VDDQ would read 35.5 to 37.1 ohm where it launches an isolated one (pad
near 0.8 VDDQ).  Fix: the pull-up has its own code.  Its PMOS base went from
21.3 to 32 um and its trims to 1.01 to 14.65 um, so the code covers -36 % to
+29 % of device spread at the launch point (62.8 to 31.1 ohm at typical,
monotonic).  A first sizing at 1.6 times the old PMOS put the whole pin at
623.9 fF at slow against 600 fF; the chosen one gives 592.5 fF, so the typical
code sits at 17 rather than mid-range.  The code is searched in ``pu_cal``,
four ``zq_pu_leg`` replicas against one ``zq_leg`` at the ZQ code, balanced
near 0.8 VDDQ, straight and swapped like the ZQ search.  The pull-down
replica reads 1.078 times its 0.5 VDDQ value at that drop, so the reference
divider sits at 0.812 VDD rather than 0.8; a divider at 0.8099 put one
mismatch sample at 41.99 ohm.  The pull-up then reads 40.15, 39.87 and 40.29
ohm at its launch point at typical, slow and fast (codes 17, 28 and 9), 40.20
ohm at slow and -40 C, and 38.93 to 40.84 ohm in the five typical mismatch
samples.  The chord ratio moves from 1.027 to 1.161 at the crossed corners
slow_rc_low and fast_rc_high, where a leg-level estimate puts the pull-up at
about 43.4 and 37.7 ohm, outside 5 %; no row holds those crossings yet.
Runs: ``zq`` at the three corners and five typical samples, ``pin`` at the
three corners, ``driver`` block at typical (schematic).

1.11 Dead time on the falling edge
----------------------------------
The pull-up's command was din AND din_late, so it let go about 229 ps after
din fell, while the pull-down waited for din_late and the pull-up gate
(489 ps).  For 260 ps at typical and 366 ps at slow neither device drove the
line, and an isolated one lost about I times Z0: at the far-end pad at 120 ohm
it reached 68.7 % of the swing against 84.8 % for an isolated zero, which put
the trained Vref 40.5, 73.5 and 19.4 mV above the full sweep's centre (note
9.6).  The proposal of note 9.6 (the pull-up released at din_late too, the
interlock kept) moved the fall 245 ps after the rise and was not taken.  Fix:
both sides switch on din with no interlock and no delay line.  The pull-up
side is NAND2(din, oe), an inverter and one NAND2 a gate line with pu_code;
the pull-down side is its dual, NOR2(din, oe_b), an inverter and one NOR2 a
gate line with the inverted pd_code.  Sizing alone puts the turning-off
side's mid-supply crossing 0 to 20 ps after the turning-on side's at both pad
edges.  A first sizing with the switching input next to each final stage's
output moved the pull-down's turn-off by 16 ps between code 31 and code 14,
because a disabled line's input device has a floating source; the switching
inputs now sit at the supply end.  Overlap is 0.6 to 16.4 ps at the seven
corners at codes 31 and 11 (``predriver`` block bench), and the ``edge`` bench
gives 6.2, 4.4 and 15.8 ps at typical, slow and fast with far-end skew of 3.5,
2.1 and 7.9 ps.  The vref bench then put the trained Vref on the full sweep's
centre at all three corners (0 mV).  Runs: ``predriver`` block bench at seven
corners, ``edge`` and ``vref`` at three (schematic, and model fed by
schematic decks).

1.12 Isolated one taller and wider than the isolated zero
----------------------------------------------------------
With the dead time gone and the pull-up calibrated, the isolated one at the
far-end pad is still 0.9 to 1.7 % of the swing taller than the isolated zero
and up to 29 ps wider, against 0.8 % and 10 ps, and the difference grows as
the termination falls: at typical 0.93, 1.57 and 1.26 % and 3.6, 21.5 and
29.4 ps at 120, 60 and 40 ohm.  At 60 and 40 ohm the rise comes 11 to 15 ps
earlier against the fall than at 120 ohm.  Attempt 1 is the overlap-only
predriver of note 1.11 (1.57 % and 29.4 ps at typical).  Attempt 2 added
10 ps of overlap on the rise (17 ps in the edge bench): 0.82, 1.48 and 1.23 %
and 0.4, 17.8 and 25.1 ps, about 4 ps better at 40 ohm.  Attempt 3 set the pull-up code two
steps weaker by hand (15 instead of 17 at typical): 0.25 % and -0.9 ps at
120 ohm, but 1.39 to 1.48 % and 19.5 to 29.8 ps at 60 and 40 ohm.  Neither
the timing nor the pull-up's strength at one point removes the part that
depends on the termination, which points to the pull-up leg's resistance
over the launch at the higher low levels (its linearity), not to the
predriver.  The rows ``edge_isolated_amplitude`` and ``edge_isolated_width``
stay pending with these figures.  At 120 ohm the vref bench's asymmetry
term is 1.3 to 3.2 mV of Vref.  The logic on the model picked 120 ohm at
typical, slow and fast in the clean-clone runs of commits dc4c8db and
da623ef; its coarse step can also pick 60 or 40 ohm.  Runs: ``edge`` at the
three corners and scratch decks at typical (schematic).

1.13 Switched capacitance of the predriver
------------------------------------------
The new predriver switches 1.52 to 1.72 pF an edge at code 31 over the seven
corners (1.15 to 1.31 pF at code 11), against 1 pF and against 1.05 to
1.18 pF before.  About 700 fF of it is the driver's own gate load since the
pull-up base grew from 21.3 to 32 um (note 1.10), measured with ideal gate
drive at typical.  A shared front with a NAND2 and inverter a pull-down gate
line switched about 1.30 pF but let the rise overlap reach 15 to 28 ps at
fast; one three-stage path a gate line switched about 1.13 pF but its
minimum-size trims drifted 20 to 50 ps from the base lines over the corners.
The energy per edge at code 11 is 1.99 pJ at typical against 1.33 pJ before.
The budget stays on the pending list.  Runs: ``predriver`` block bench at
seven corners and scratch decks at typical (schematic).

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
Each off leg of the first odt (one 200 um PMOS, a sixth of the leg) added 55 to
65 fF at the pad, and the pin reached 770 fF at the slow corner.  An off PMOS
drain costs about 0.33 fF per um of width (mostly its gate-edge junction), and
an on channel whose ends both float costs about 1.7 fF per um.  Fix: each
branch of a leg has a third of its resistance in the switch, and the trim
segments are switched by a NAND of the leg enable and the trim bit, so an off
leg shows only junctions.  The odt cell therefore has a vss port.  The odt adds
124, 107 and 90 fF at 120, 60 and 40 ohm at the slow corner, and the whole pin
is 565 fF (526 typical, 486 fast).  The kit's res_generic_po model carries no
capacitance, so the poly of the legs is not in these figures.  Runs: ``pin`` at
the seven corners (schematic).

2.3 Coupling across subcircuits
-------------------------------
The first channel coupled inductors that sat in child subcircuits, which ngspice
cannot do.  Fix: the coupled inductors and their K elements sit together in the
segment subcircuit.

2.4 Odt trim
------------
Untrimmed poly legs move +23 % and -17 % over the corners.  Fix: four binary
segments of 0.33 mS on a 6.2 mS base branch in each leg, a set bit turning its
segment on.  The trim code is the first code at which one leg of an odt cell
beats two zq_leg replicas at the ZQ code (``odt_cal``).  The reference sits
0.57 % of VDD above VDD/2, which takes out the 2.3 % at which the ZQ search
settles and centres the leg's 3 to 5 % rise from 0.5 to 0.25 VDDQ.  With a
switch share of 0.45 that rise reached 9 % (17 % at slow_cold) in a trial deck,
so the share was held to a third.  The worst termination error is -5.3 %
typical, -1.9 % slow, -3.1 % fast and +4.3 % at slow_cold.  The comparator's
offset is not cancelled here (about 1.3 % a sigma) and no mismatch samples were
run.  Runs: ``odt`` at the seven corners (schematic), ``odt`` block bench for the
trim range.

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

3.8 Attenuator margin held only nominal levels
----------------------------------------------
With out = 0.6 pad + 0.305 VDD the 120 ohm low level (0.25 VDD) and the high
level (VDD) both sat 8.5 codes from a DAC end, so half a code was left for the
driver and termination.  The 120 ohm low level moves by about 0.9 code for each
percent between driver and termination, so a driver and odt each within 2 %
already used it.  Fix: the vdd and vss legs are shorter (9.6 and 32.4 um) and
every leg is 15 % longer, for out = 0.549 pad + 0.337 VDD.  Both levels now sit
13 codes inside the DAC, about 8 codes with the driver and termination 4 %
apart.  The input resistance is 3,071 ohm at the fast corner and the bandwidth
35 to 37 GHz.  Run: ``rx_atten`` at the three corners (gain 0.549, 0.551 and
0.548, offset 0.337, 0.337 and 0.338 of VDD, schematic).

3.9 Monitor kickback reaches the data slicers through the attenuator
--------------------------------------------------------------------
Each monitor clock edge moved the amplifier's output common mode by up to
105 mV.  Through the input pair's gate-drain capacitance this moved att by
6.8 mV but vref only by 0.39 mV, because vref sits on 3.9 pF.  The amplifier
turned the imbalance into up to 18.5 mV of ampp - ampn at the data slicers'
sampling instants (21.8 mV peak, 3.9 mV rms over 114 instants), about 4 mV
referred to the amplifier input.  The disturbance was negative 140 to 200 ps
after an evaluation edge and positive after a reset edge, whatever the data.
A 3 kohm series resistor into the monitor left 14.9 mV.  Twice the
attenuator's compensated capacitance left 10.8 mV, at about 47 fF more pin
load.  No fix yet: the lane keeps the ring running with all three slicers
clocked, so its errors and eye include the kick.  Run: ``kick_three`` at the
slow corner, ring off against ring on (schematic).

3.10 Ring below 150 MHz at the slow cold corner
-----------------------------------------------
At ss, 1.71 V and -40 C the ring ran at 153.9 MHz, and at 148.7 MHz with
dither.  Fix: bias resistor L = 2.1 um instead of 2.3 um, which centres the
range between 154 MHz (slow cold, dither) and 390 MHz (fast).  The ring now runs
at 255, 170 and 390 MHz at typical, slow and fast.  Runs: ``ring_osc`` at the
three corners and at the crossed corners (schematic).

3.11 Amplifier gain at fast process, hot and low supply
-------------------------------------------------------
At fast_hot_low the gain was 3.49 to 3.82 over 0.42 to 0.94 VDD, and at
slow_rc_low it was 3.74 at 0.42 VDD, against a budget of 4.  The bias holds the
load drop near 0.43 V at every corner, so the gain follows gm/Id, which falls
from 11.5 at slow to 9.1 at fast_hot_low.  A wider pair costs the slow-corner
bandwidth (W = 84 um gives 1.15 GHz), and more tail current loses the gain at
0.94 VDD to headroom; five sizing variants were tried and none met every
corner.  No fix yet: a bias that holds gm times the load constant, with
headroom for 0.94 VDD, is needed.  The case stays on the pending list.  Runs:
``rx_amp`` at the crossed corners (schematic).

3.12 Monitor kick gated with the ring
-------------------------------------
The kick of note 3.9 came from a ring that ran in mission mode.  Fix: the
ring runs only while a histogram sweep runs (note 9.10), and the lane holds
ring_en low, so the lane's monitor has no clock.  With the ring gated and its
dither still toggling, the data slicers saw 0.00006 mV at their 124 sampling
instants and 0.0032 mV at most at any time, against 17.3 mV at the instants
(20.7 mV peak) with the ring running at 168 MHz.  Run: ``kick_three`` at the
slow corner, monitor clock held, ring gated and ring running (schematic).

3.13 Thresholds shifted by the monitor's clock
----------------------------------------------
The threshold deck clocked the monitor a quarter period after the data
slicers, which the free-running ring never does, and its kick put -1.78,
-2.04 and -1.48 mV (typical, slow, fast) on the even slicer.  Fix: two pad
ramps.  On the first the data slicers are clocked and the monitor's clock is
held low, as the gated ring holds it in mission mode.  On the second the
monitor is clocked with clk held low and clk_b high, as the strobe path holds
them during a sweep; clocked beside the data slicers the monitor read 0.8 mV
lower at typical.  The even slicer now reads -0.25, -0.21 and -0.70 mV.  The
first ramp also gives the amplifier's DC gain at the corner: 5.18, 4.84 and
4.89, below the floor of 5 at slow and fast.  Runs: ``vref`` at the three
corners (schematic decks).

3.14 StrongARM sizes that a symmetric layout cannot draw
--------------------------------------------------------
The input pair had six fingers a side, so no one-row common centroid existed,
and the latch pairs were single fingers.  Fix: the pair keeps W = 12 um and
L = 0.25 um in four fingers a side, drawn as two-finger units in one ABBA row
around the shared tail sources, so its gate area and offset are unchanged.
Both latch pairs get two fingers that share the drain, which halves the
diffusion on the latch nodes.  The NAND pull-up PMOS and the first inverters'
PMOS get two fingers as well, which keeps the logic rows short.  The tail goes
to W = 9 um in four fingers for the resolve time, the buffers' restoring PMOS
to W = 0.5 um and the output pull-downs to W = 1.5 um, which lightens the set
and reset nodes.  Run: ``strongarm`` at the four corners below.

The input and clock loads stay within 10 % of the former cell.  The table
gives the ``strongarm_kick`` figures at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Before
     - After
   * - input, clock low (fF)
     - 10.49
     - 10.40
   * - input, clock high (fF)
     - 27.29
     - 27.28
   * - clk pin (fF)
     - 19.72
     - 21.00
   * - input pair gate area, each side (um²)
     - 3.00
     - 3.00
   * - clk gate area, tail and four precharge devices (um²)
     - 2.40
     - 2.55

The offset over 20 mismatch samples of ``strongarm_offset`` is given in the
next table.  No sample left the ramp's range.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20 20

   * - Corner
     - Sigma before (mV)
     - Sigma after (mV)
     - Hysteresis before (mV)
     - Hysteresis after (mV)
   * - typical
     - 3.95
     - 3.83
     - 1.23
     - 1.30
   * - slow
     - 4.27
     - 4.14
     - 1.62
     - 1.45

3.15 StrongARM wire estimates from the planned floorplan
--------------------------------------------------------
The review's figures (250 ps at the slow corner on the schematic, 275 ps with
2 fF on each inner node) left no room for the cell's own wiring, and the only
estimates sat inside the cell on the outputs, where LVS of the drawn cell
would fail on them.  Fix: the cell brings its inner nodes out as ports, after
its seven signal and supply ports, in the order set_b, reset_b, set, reset,
set_buf_b, reset_buf_b, drain_p, drain_n and tail.  The slicer level holds one
estimate (Cw_NODE) on each of them and on the outputs, and the cell holds kit
devices only.  Benches probe the inner nodes as nets of the slicer
(``v(xdut.set_b)``).

The cell is planned as six rows, mirrored about a vertical axis, about 11.5 um
wide and 23 um tall.  From the bottom they are the tail (four 2.25 um
fingers), the input pair (ABBA, the inp units outside, a dummy gate at each
end), the latch NMOS with the first inverters' NMOS at the row ends, the core
PMOS (drain precharge, first-inverter PMOS, latch-node precharge sharing its
diffusion with the latch PMOS), the logic PMOS (buffer and NAND PMOS) in the
same n-well, and the logic NMOS (buffer, NAND stack and output pull-down)
under the vss rail, where the output pins are.  The set side lies left of the
axis and the reset side right of it.  Local wiring is on m1, and every
crossing of the axis is on m2 with a grounded m2 wire between the set-side
and the reset-side crossing, because the two move in opposite directions in a
decision and would double their coupling.

The per-micrometre figures come from the maximum-corner capacitances of the
kit's Magic extraction rules, because the slow corner runs with capacitors
high.  The nominal figures are about a quarter lower.  A wire counts its area
and both fringes to substrate, and a wire 0.28 um beside a quiet one adds the
sidewall term, sidewall / (spacing + offset).  The next table gives them.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Wire
     - Arithmetic (aF/um)
     - Per um (aF)
   * - m1, 0.14 um, alone
     - 35.7 x 0.14 + 2 x 49.59
     - 104.2
   * - m1, 0.30 um, alone
     - 35.7 x 0.30 + 2 x 49.59
     - 109.9
   * - m2, 0.14 um, alone
     - 23.5 x 0.14 + 2 x 46.03
     - 95.4
   * - m2, 0.14 um, beside a shield
     - 95.4 + 40.2 / (0.28 + 0.14)
     - 191.1
   * - poly, 0.15 um, over field
     - 155.0 x 0.15 + 2 x 64.82
     - 152.9

Each estimate is the sum of its route's lengths times these figures, plus a
fifth for contacts, via landings and crossings, rounded up to 0.1 fF.  The
reset side mirrors the set side.  The table gives the route of each node.

.. list-table::
   :header-rows: 1
   :widths: 14 46 28 12

   * - Node
     - Route
     - Arithmetic (fF)
     - Estimate (fF)
   * - set_b, reset_b
     - drain of the latch NMOS up to the two PMOS drains (m1 4.3 um with the
       strap and the stub to the first inverter's gate), m2 crossing to the
       far latch gates (3.6 um beside the shield), poly of the far latch
       gates and the inverter gate through the row gap (3.6 um)
     - 1.2 x (4.3 x 0.1042 + 3.6 x 0.1911 + 3.6 x 0.1529) = 2.02
     - 2.1
   * - set, reset
     - inverter drains joined through the row gap (m1 2.6 um with the stub to
       the pull-down gate), m2 up to the buffer gates in the logic rows
       (7.0 um), buffer and pull-down gate poly (1.5 um)
     - 1.2 x (2.6 x 0.1042 + 7.0 x 0.0954 + 1.5 x 0.1529) = 1.40
     - 1.5
   * - set_buf_b, reset_buf_b
     - buffer drains joined across the logic rows (m1 4.8 um), NAND gate
       poly through the row gap (1.8 um)
     - 1.2 x (4.8 x 0.1042 + 1.8 x 0.1529) = 0.93
     - 1.0
   * - drain_p, drain_n
     - m2 strap over the pair row, both 3.6 um long so that they match
       (beside each other), m2 up to the latch sources and the drain
       precharge (5.4 um), m1 drops and the latch source strap (3.7 um)
     - 1.2 x (3.6 x 0.1911 + 5.4 x 0.0954 + 3.7 x 0.1042) = 1.91
     - 2.0
   * - tail
     - 0.30 um m1 strap over the pair's five sources (4.8 um), over the tail
       drains (1.2 um) and two drops between the rows (2.0 um)
     - 1.2 x 8.0 x 0.1099 = 1.06
     - 1.1
   * - outp, outn
     - NAND drains joined across the logic rows (m1 5.6 um with the stubs on
       the far side), m2 crossing to the far NAND and pull-down (5.5 um
       beside the shield), pin stub (m2 1.5 um), far hold-gate poly (1.2 um)
     - 1.2 x (5.6 x 0.1042 + 5.5 x 0.1911 + 1.5 x 0.0954 + 1.2 x 0.1529)
       = 2.35
     - 2.4

The latch nodes stay under the review's 3 fF a node, which is the limit for
the drawn cell.

With these estimates, 5 mV at 1.26 V resolves in 256 ps at the slow corner,
against 270 ps for a 10 % margin on the 300 ps row, and in 232 ps with the
estimates set to zero.  The table gives the decision time of a 5 mV input in
ps, the later output crossing half the supply (``strongarm``, schematic with
the estimates unless noted).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 24

   * - Corner
     - 0.86 V
     - 0.95 V
     - 1.1 V
     - 1.26 V
     - 1.5 V
     - 1.26 V, estimates at 0
   * - typical
     - 408
     - 300
     - 234
     - 208
     - 193
     - 187
   * - slow
     - 447
     - 347
     - 282
     - 256
     - 243
     - 232
   * - fast
     - 373
     - 263
     - 196
     - 170
     - 155
     - 153
   * - slow_cold
     - 559
     - 369
     - 281
     - 255
     - 245
     - 233

At 1.26 V the hold bump is 123, 107, 134 and 100 mV and the energy 377, 360,
398 and 329 fJ a decision (typical, slow, fast, slow_cold).  A scratch copy of
the former cell gave 120 and 134 mV at typical and fast, and 357 fJ at
typical.  At 0.8 V, below both uses of the cell, the four 1 mV decisions now
run past the 600 ps window at typical, slow and fast (595 ps at slow before),
and at slow_cold none of the 11 timed decisions resolve, as before.

3.16 First inverter threshold in the latch nodes' dip
-----------------------------------------------------
Widening the first inverters' PMOS from 2.5 to 3.5 um took about 7 ps off the
slow decision, but raised the inverter's threshold into the common-mode dip
of the latch nodes.  The losing side's inverter then switched part way at
every decision, its output pull-down bit into the held output, and the hold
bump at the fast corner rose from 134 to 193 mV at 1.26 V and to 243 mV at
1.5 V.  Fix: the PMOS stays at 2.5 um (two fingers), and the time came from
the tail and from lighter set and reset nodes (134 and 138 mV at fast).  A
latch-node precharge of 1 um, tried for its lighter load, left the last
decision in the nodes, and 1 mV inputs were missed at the slow corner; it
stays at 2 um.  Runs: ``strongarm`` at fast, and scratch decks of the cell at
slow (not committed).

3.17 Tail mirror on two finger widths
--------------------------------------
The tail device had 10 um fingers (W = 160 um, nf = 16) and its reference
8 um fingers (W = 16 um, nf = 2), so the two could not be interleaved in one
row (finding T12).  Fix: both on one unit finger of 8 um at L = 0.3 um, with
the ratio set by the finger count and the reference fingers in the middle of
the tail's row.  At 20 and 2 fingers the tail current moved by 0.2 to 0.6 %,
for example 651 against 653 uA at typical, 537 against 539 uA at slow and
800 against 802 uA at fast, with both inputs at 0.6 VDD.  The resized
amplifier of note 3.19 keeps the unit finger at 32 and 2 fingers.  Runs:
``rx_amp`` at the seven corners, and the same deck with the 20 and 2 finger
netlist (schematic).

3.18 Amplifier output wiring
----------------------------
The amplifier's outputs reach the three slicers over wire that the block
bench carries as a capacitor on each output.  The estimate comes from a
floorplan with the amplifier (about 32 x 30 um) beside a column of the three
slicers (about 15 x 12 um each), their inputs facing it.  Each output leaves
the amplifier at the height of the middle slicer and runs on metal 2 beside
its partner, 1 um apart, along a 3 um channel to the inputs of the top and
bottom slicers.  A metal 1 stub in each slicer reaches the input pair and a
local interconnect strap joins its gates.  The clocks enter the slicers from
the far side, so no clock line crosses the pair.  The capacitance per um is
the kit's extraction rule (magic, nominal), read from extracted test lines of
the same width and spacing.  The coupling to the partner counts twice,
because the two outputs move in antiphase.

The table gives the estimate for one output.

.. list-table::
   :header-rows: 1
   :widths: 28 10 22 10 18 12

   * - Segment
     - Layer
     - Width and spacing (um)
     - Length (um)
     - C per um (aF)
     - C (fF)
   * - amplifier drains to its edge
     - metal 2
     - 0.14, partner at 1.0
     - 8
     - 48.4 + 2 x 38.5 = 125.4
     - 1.00
   * - channel and trunk
     - metal 2
     - 0.14, partner at 1.0
     - 3 + 24 = 27
     - 125.4
     - 3.39
   * - stubs into the slicers
     - metal 1
     - 0.14, cell wiring at 0.5 each side
     - 3 x 5 = 15
     - 16.8 + 2 x 58.7 = 134.2
     - 2.01
   * - gate straps
     - local interconnect
     - 0.17, alone
     - 3 x 2 = 6
     - 87.8
     - 0.53
   * - total
     -
     -
     - 56
     -
     - 6.93

The bench carries 8 fF on each output, the total with about 15 % for vias and
contacts.  The drawn wiring may add at most 40 fF an output, and the bench
measures every point at both values.

3.19 Gain at 0.8 GHz at fast process, hot and low supply
--------------------------------------------------------
The differential gain at 0.8 GHz, worst over 0.45 to 0.90 VDD, was 3.28 at
fast_hot_low with the estimated wire and 3.15 with 40 fF an output, against
3.3.  With 40 fF it was 4.12, 3.41 and 4.24 at typical, slow and fast, so the
slow corner kept only 3 %.  The worst point is 0.45 VDD at every corner.  The
load drop is held near 0.43 V, so the DC gain follows gm/Id times that drop,
and the output resistance of the L = 0.15 um pair lowered it further where
gm/Id is lowest (note 3.11).  Fix: the pair at W = 58 um and
L = 0.17 um, 1.2 kohm loads (L = 4.0 um), and a tail of 32 unit fingers
(W = 256 um) mirrored 16:1 from the 2-finger reference, with RB at
21.8 kohm (L = 21.0 um).  The wider tail holds the gain at 0.42 VDD, where
the tail node sits at 50 to 180 mV.  The tail current rises by 1 to 7 %
while the reference falls from 70 to 46 uA at typical, so the supply current
moves by less than 1.5 % at the three corners.  The lowest output common mode
at slow is 1.263 V (1.261 V before).

The table gives the block bench's figures before and after the change, each
cell as before / after.  The gain at 0.8 GHz is at 0.45 VDD, the DC gain and
the bandwidth (with 8 fF) are the worst over 0.42 to 0.94 VDD, and the tail
current is at 0.6 VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 14 14 14

   * - Corner
     - 0.8 GHz, 8 fF
     - 0.8 GHz, 40 fF
     - DC gain
     - Bandwidth (GHz)
     - Tail (uA)
   * - typical
     - 4.34 / 4.61
     - 4.12 / 4.33
     - 4.72 / 5.05
     - 1.79 / 1.61
     - 653 / 677
   * - slow
     - 3.71 / 3.83
     - 3.41 / 3.51
     - 4.15 / 4.30
     - 1.32 / 1.29
     - 539 / 565
   * - fast
     - 4.36 / 5.19
     - 4.24 / 4.99
     - 4.56 / 5.55
     - 2.74 / 2.11
     - 802 / 822
   * - fast_hot_low
     - 3.28 / 3.77
     - 3.15 / 3.58
     - 3.49 / 4.08
     - 2.15 / 1.81
     - 693 / 721
   * - slow_cold
     - 4.49 / 4.58
     - 4.17 / 4.24
     - 4.64 / 4.67
     - 1.45 / 1.39
     - 502 / 522
   * - slow_rc_low
     - 3.58 / 3.73
     - 3.38 / 3.52
     - 3.74 / 3.88
     - 1.70 / 1.67
     - 670 / 715
   * - fast_rc_high
     - 4.48 / 5.31
     - 4.31 / 5.00
     - 4.79 / 5.89
     - 2.17 / 1.65
     - 634 / 639

Over 0.42 to 0.94 VDD the gain at 0.8 GHz with 40 fF is 4.19, 3.32, 4.90 and
3.49 at typical, slow, fast and fast_hot_low, each at 0.42 VDD.  The longer
pair trades bandwidth for gain at every corner, and the least bandwidth is
1.29 GHz at slow.  The amplifier's DC gain on the vref bench's first
threshold ramp rose from 5.18, 4.84 and 4.89 to 5.69, 5.09 and 6.05 at
typical, slow and fast, and the even slicer's threshold from -0.25, -0.21
and -0.70 mV to -0.54, -0.24 and -1.27 mV.  The kick of an input edge on
vref rose from 5.28, 4.47 and 6.09 mV to 5.43, 4.51 and 6.48 mV.  Runs:
``rx_amp`` at the seven corners, ``vref_dac`` at the three corners, and the
threshold deck of the vref bench run alone at the three corners with the DAC
at code 64 (schematic).

3.20 Wider input pair loaded the pin
------------------------------------
A first resize (pair W = 64 um, L = 0.17 um, 6 % more tail current) met the
gain at 0.8 GHz with more margin, 3.51 at slow and 3.59 at fast_hot_low with
40 fF.  Its input added 5.4 fF at the pad through the attenuator at typical,
and put the pin at 597.5 fF at slow.  The attenuator's compensating capacitor
is sized for the old input, so the receive path from pad to amplifier outputs
gained nothing at 0.8 GHz at slow (2.23 against 2.24).  Fix: the narrower pair
of note 3.19, with the wider tail for the headroom at 0.42 VDD.  The pin is
595.2, 554.4 and 512.3 fF at slow, typical and fast (592.5 fF at slow in note
1.10).  From pad to amplifier outputs the gain at 0.8 GHz rose by 4.1 to 4.6 %
at typical and 1.2 to 1.6 % at slow.  The path's bandwidth fell from 1.83 to
1.41 GHz at typical and from 1.53 to 1.33 GHz at slow.  Part of the fall is
the amplifier's own bandwidth (1.79 to 1.61 GHz at typical).  The rest is the
attenuator, whose compensating capacitor no longer matches the amplifier's
input, so the path loses more between DC and 0.8 GHz than the amplifier alone
does.  The attenuator with the amplifier's input still reaches 32.4 GHz and
stays flat within 1.3 dB to 8 GHz.  The attenuator was left as it is, because
a larger compensating capacitor would add to a pin already 4.8 fF from its
limit at slow, and the lane makes 0 errors with pad eyes 0.809, 0.859 and 0.858 UI
wide (typical, slow, fast; clean-clone run of commit b59466d).  Runs: ``pin``
and ``rx_atten`` at the three corners, ``rx_front`` at typical, and its AC
sweep alone at slow (schematic).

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

4.2 ZQ comparator at its own common mode
----------------------------------------
With the zq pin's 240 ohm on one input only, the mean of the straight and
swapped thresholds moved by up to 8 mV between mismatch samples (kickback
into unequal source impedances).  Fix: equal 7 x 7 um MIMs on both comparator
inputs.  The offset at 0.86 to 0.96 V is then +1, +10, -2, -3 and +5 mV in
five samples (typical), about 5 mV sigma, and the swapped search cancels it.
Run: ``zq``, typical, five samples (schematic).

4.3 Swap gates near off at the cold slow corner
-----------------------------------------------
Standard-Vt transmission gates (W = 2 um) at a 0.86 V common mode and 1.71 V
were near off at slow_cold, and the comparator input lagged the stepped zq pin
by 57 mV, which gave a 34.89 ohm pull-down.  Fix: lvt gates of W = 8 um, which
lag by under 0.7 mV (pull-down 40.66 ohm).  Run: ``zq`` at slow_cold
(schematic).

4.4 ZQ comparator within its evaluation window
----------------------------------------------
The ZQ comparator is the same cell at 0.86 to 0.95 V common mode, with a
650 ps evaluation window.  In the block bench, whose clock is high for
625 ps, 5 mV at 0.86 V resolves in 447 ps at slow and 559 ps at slow_cold,
while 1 mV runs past its 600 ps window at slow_cold.  A scratch deck with a
1.2 ns clock high (not committed) gave 1 mV at 0.86 V in 488 ps at slow and
619 ps at slow_cold, and at 0.95 V in 384 and 424 ps, so every decision falls
inside the 650 ps window.  The ZQ bench met all its rows.  The next table
gives its figures (``zq``, slow, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Temperature
     - Pull-down (ohm)
     - Pull-up (ohm)
     - ZQ code
     - Pull-up code
   * - 105 C
     - 39.29
     - 39.87
     - 26
     - 28
   * - -40 C
     - 40.66
     - 40.20
     - 16
     - 23

The straight and swapped searches gave the same code at both temperatures.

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
while the lane loses more to the reflections of the mismatched end.  The FoM
was kept as specified and the circuits were mended instead: the rising-edge
dead time (note 1.8), the linearised ZQ legs (1.6), the odt trim (2.4), the
smaller pin (1.7, 2.2) and the attenuator margin (3.8).  The slow corner still
trains 120 ohm (FoM 23,092 against 20,860 for 60 ohm), and the lane now makes 0
errors in 127 bits with a pad eye 478 mV high and 0.689 UI wide at the trained
threshold.  Typical and fast also train 120 ohm and make 0 errors (0.750 and
0.767 UI).  Run: ``lane`` at the three corners in the clean-clone ``.ci/run``
of commit 1755d01 (schematic).

5.5 Strobe table read edges still in flight
-------------------------------------------
The first strobe table held each code for two clock periods and took the edge
after the first.  Taps past about tap 9 delay the strobe by more than that, so
their edges came from the previous code, and the first lane's code 143 was
chosen from such a reading.  Fix: each code is held for three periods and the
edge is read in the last one, and only taps 0 to 11 are measured, which span
more than two UI at every corner and cover every delay modulo one UI.  Later
(note 5.11) the table measures code 0 for four periods, taps 1 to 7 for three
periods each, and the fine steps of tap 0 for two periods each, because a fine step acts ahead of the coarse
line; the bench checks that each code's whole delay leaves a period and 100 ps
of its hold, taking code 0's reading as its whole delay (511 to 881 ps over the
corners in four-tap dqs decks, not committed, schematic), below one period.

5.6 Amplifier delay read against a Vref it never crossed
--------------------------------------------------------
The first amplifier delay was the time between the attenuator crossing Vref
and the amplifier output crossing zero, with the DAC at code 64.  At 40 ohm the
victim pulse bottomed out at 1.225 V, just above that Vref, and the bench
stopped.  Fix: both signals are timed at half their own excursion on the victim's
falling edge.

5.7 Block decks stopped at the ff corners
-----------------------------------------
``run_block.py`` wrote no ``.spiceinit``, so the zq_leg deck at fast,
fast_hot_low and fast_rc_high stopped with "u0 at current temperature not
positive" in a copied binned model.  Fix: each block run folder gets
``set ngbehavior=hs``, as the sign-off benches have.

5.8 DAC sweep falls back to gmin stepping
-----------------------------------------
The dac bench's DC sweep needed gmin stepping at every code at the fast corner
(about 260 iterations a code).  Raising the iteration limit only added
iterations, and tolerances were not the cause.  KLU cut the CPU by a quarter.
The bench takes 66, 43 and 163 CPU-seconds at typical, slow and fast.  No fix
yet.  Run: ``dac`` at the three corners (schematic).

5.9 Device bypass settled a false operating point
-------------------------------------------------
Device bypass (``.options bypass=1``) cut a pulse deck's analysis time by about
40 % and matched the typical waveforms within 0.4 mV, so it went into the lane
decks.  The fast lane then made 22 errors in 127 bits with a pad eye 684 mV high
and 0.77 UI wide.  Its amplifier delay read 372 ps, where typical and slow read
60 and 83 ps, so the strobe was aimed into the data edges.  The operating point
of the fast 120 ohm pulse deck had vref at 0.92 V and att at 1.27 V, against
1.29 V and 1.67 V without bypass; att recovered within nanoseconds, but vref sits
on 3.9 pF behind the resistor string and stayed 0.31 V low through the run.  A
step deck of the receive path alone without bypass gave the amplifier's zero
crossing within 100 ps of the input step at typical and fast.  Fix: no bypass
in any deck.  Runs: ``lane`` at the three corners, operating point of the fast
pulse deck with and without bypass (schematic).  Later (note 5.11) the dqs
bench and the lane's strobe table use bypass again, with the operating point
found first without it and handed over as a nodeset on every node: the fast
lane deck's operating point then matched the one without bypass (vref
1.2974 V in both; operating-point runs of the fast lane deck, schematic), and a bypass deck whose operating point still needs gmin or source
stepping fails.

5.10 CPU of the lane and strobe benches
---------------------------------------
A lane corner took 22.5 CPU-minutes alone in the first typical run, and the
whole ``make test`` of a clean clone now takes 236 CPU-minutes on 8 cores, of
which the lane is 159 for three corners and the dqs bench 58.  Under a full
machine each run's CPU time grows: a lane corner took 31.6 CPU-minutes with a
few other runs beside it and 47 to 60 in ``.ci/run``.  What was done: the pulse
decks leave the ring off (the monitor and slicers stay as idle loads), and one
aggressor pulse serves both aggressors because the lines are symmetric about
the victim, which shortened each pulse deck from 34 to 26.5 ns.  What was tried
and dropped: device bypass (note 5.9), a 20 ps output grid (7 % faster on a
12 ns lane segment, because edges set the step, at 8 ps on average), and looser
tolerances (6 % faster on a pulse deck).  A lane deck holds well over 2,000 kit
transistors, of which the DAC tree and the delay line are about half, and spent
about 60 % of its time evaluating them at 3.8 iterations a time point (12 ns
segment).  No fix yet:
the row ``budget-cpu`` stays on the pending list.  Runs: ``.ci/run`` on a clean
clone, a 12 ns lane segment and the typical 120 ohm pulse deck with ``rusage``
(schematic).

5.11 CPU of the lane and strobe benches, third attempt
------------------------------------------------------
Notes 5.9 and 5.10 hold the first two attempts (the ring off and one aggressor
pulse; then bypass, a 20 ps grid and looser tolerances).  A 16-bit typical lane
segment (12.5 ns, not committed) run against a reference with a 5 ps step and
reltol 1e-4 showed that Gear on the 10 ps grid was 26 mV off at the pad and 9
ps at the slicer clock, in 148 CPU-seconds.  The trapezoidal rule was 5.4 mV and
1.9 ps off in 118 CPU-seconds (6,154 iterations), and with a doubled truncation
tolerance (``trtol=14``) 5.7 mV and 2.2 ps off with 5,560 iterations; the
machine was shared, so the iteration counts compare better than the times.
What was done:

- Every lane deck runs the trapezoidal rule with ``trtol=14`` and saves only
  its probes.
- The pulse decks hold ``dq_front`` (pin, attenuator, amplifier, three slicers
  in reset) with Vref from the bench at the DAC's mid code through 10 kohm onto
  the DAC's own MIM; the DAC and the ring are left out.  ``dq_path`` is now
  ``dq_front`` with the DAC and the ring beside it, with no change of circuit.
- The pulse spacing is 8 bits, not 12: after 8 UI every response stays within
  1.1 mV of its end at every corner and termination (40 ohm worst; pulse decks
  of a three-corner ``signoff sim`` lane run before the change).
- The strobe table measures 8 taps and holds fine steps for two periods
  (note 5.5): 48.75 ns of deck, not 71.  Code 0 is held four periods; its
  reading still moves by 2 to 4 ps between runs that start from different
  operating points, against fine steps of 15 to 20 ps.
- The postamble is 8 bits, not 12, and the compare looks for lags up to 6
  bits, not 10 (the lag was 2 at every corner).  A first try with 6 bits
  received 133 bits where the compare needed 137, and stopped.
- The dqs bench and the strobe table run with device bypass after their
  operating point is found without it (note 5.9).  On four taps (four-tap
  dqs decks at each corner, not committed) bypass moved no delay by more than
  0.14 ps; the whole dqs bench (``signoff sim`` at the three corners) read max
  step 20.83, 23.42 and 19.06 ps and range 3,371, 4,387 and 2,738 ps at
  typical, slow and fast, as before within 0.13 ps.  The 20 ps grid of that bench reads
  the largest step 0.6 ps below a 5 ps grid at typical and every delay 11 ps
  early.

Tried and dropped: bypass in the lane deck (with the operating point run
first, a 16-bit segment took 141 CPU-seconds against 123 without, at typical),
bypass in a pulse deck (8 % less, not worth a second run), ``trtol=14`` in the
dqs bench (moved delays by 3 ps), a 50 or 100 ps largest step there (delays
moved by 37 to 45 ps and the table lost monotonicity), a 20-segment channel (7 %
on a lane segment, at four times the phase error), source stepping for the
fast corner's operating point (8 s against 50 s, but the DRAM end's
serializer latch settled the other way), and single-device DAC switches (189
of 3,043 lane transistors, about 6 %, at the cost of the DAC's settling, note
3.7).  The operating point of every deck holding a write path needs gmin
stepping at the fast corner: ser2 and the predriver alone do.

Result, three lane corners and three dqs corners run side by side with
``signoff sim`` (schematic): the lane took 1,191, 1,126 and 1,319 CPU-seconds
at typical, slow and fast (60.6 CPU-minutes, before the strobe table's bypass),
and each transistor lane deck about 12.5 minutes for 151 bit times, about 5
CPU-seconds a bit against the architecture's 2.5.  The dqs bench took 376, 359
and 386 CPU-seconds (18.7 CPU-minutes).  In the clean-clone ``.ci/run`` of
commit 077df9f, with every bench sharing 8 cores, the lane took 58.3
CPU-minutes, the dqs bench 23.2, and the whole ``make test`` 91.8 (19.3 minutes
on the clock), against 159.1, 58.3 and 236 in the run of note 5.10.  The lane
made 0 errors in 127 bits at each corner, with pad eyes of 591 mV and 0.744 UI,
485 mV and 0.692 UI, and 683 mV and 0.761 UI.  The edge bench shares the lane's
deck runner, and its skew moved from 0.5, 6.3 and 3.2 ps to 0.3, 6.4 and 2.9 ps
with the trapezoidal rule.  The lane's line of the CPU table (50) is still not
met after three attempts, and the row ``budget-cpu`` stays pending with 58.3,
its best figure.  The clean-clone run of commit e68e38f, after the runner was
shared (note 5.12), gave the same lane and dqs figures and took 63.0 and 23.3
CPU-minutes, and 96.6 for the whole ``make test`` (21.2 minutes).

5.12 Bench slips on the way to note 5.11
---------------------------------------
Each stopped a run, as a check that can't decide must; none moved a figure.

- The first strobe table took code 0's whole delay from the first slicer clock
  edge after the first strobe crossing.  The DRAM end starts with runt
  crossings and the first edges settle by about 30 ps, so the typical table
  stopped.  Fix: code 0's reading is taken as its whole delay and must exceed
  300 ps (note 5.5).
- Its span check compared taps 0 and 7 only and stopped the fast table (602 ps
  against one UI, 625), though tap 7's fine steps reach 679 ps.  Fix: the gap
  from the longest delay round to the shortest plus one UI must be no wider
  than a step of the whole table.
- Bypass alone passed four-tap dqs decks at every corner, but the whole dqs
  bench needed gmin stepping at typical and fast and the stepping check
  stopped it.  Fix: the operating point is found without bypass first (note
  5.9).  The first such operating-point deck kept the table's ``.save`` and
  printed four nodes, which the nodeset step refused; it now drops ``.save``.
- The first cold rows (slow at -40 C) stopped in the zq bench, whose header
  check wanted ``.temp -40`` where signoff writes ``-40.0``.  Fix: one header
  check for the lane and zq benches that compares numbers (``header.py``).
  signoff refused the ring deck's own includes; ``run_block.py`` now adds them
  for runs outside signoff and runs the deck as the ``ring`` bench inside it.

- Running the lane and dqs decks through the benches' shared runner added its
  "singular matrix" check to them, and the clean-clone run of commit d60b799
  stopped the fast lane and dqs benches: the operating point's first Newton
  iterate at fast isolates a delay-line node (``xdly.r[8]``), ngspice warns,
  and gmin stepping then converges.  Fix: those decks keep their own check
  (an error, an abort or a time step too small fails them), now in the shared
  runner as ``FAILED_ON_ERROR``; the other benches keep the singular check.

Runs: the three-corner ``signoff sim`` lane and dqs runs of note 5.11, the zq
bench at slow and -40 C, and the clean-clone ``.ci/run`` of commit d60b799
(schematic).

5.13 Netlist ports follow the symbol
------------------------------------
With the new pins in the schematic and the old symbol, ``make netlist`` stopped
with xschem's exit code 10 and wrote the subcircuit with the symbol's seven
ports.  Fix: the symbol carries the same nine added pins in the same order.

5.14 Comparison in a control block
----------------------------------
The amplifier deck picked its wire case with ``let j = $wire > 20e-15``.
ngspice read the ``>`` as a redirection, wrote a file named ``20e-15`` and
left ``j`` at the wire's value, so the 8 fF case printed under the 40 fF
names.  Fix: ``gt``.  Run: ``rx_amp`` at typical.

5.15 Idle deck stopped on the odd line's operating point
--------------------------------------------------------
The clean-clone run of commit b59466d stopped the model bench at the fast
corner.  Its idle-exit deck holds the strobe path, and with the odd slicer's
line the operating point's first iterate isolated ``xdly.odd_r[3]``, as it
isolates ``xdly.r[8]`` in the lane and dqs decks (note 5.12).  ngspice warned
"singular matrix", gmin stepping converged and the transient ran to its end,
but the deck was judged with the singular check.  Fix: the idle deck is judged
as the other strobe decks, and the warning passes only where gmin stepping
then completed.  Run: ``model`` at fast, ``signoff sim`` of commit 5071a76
(schematic).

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
example with the amplifier off) still passed the 1.6 rule in both halves and
locked a random Vref.  Fix: a half is valid only when its counts drop by at
least a quarter of the samples a code from its first code to its last, in the
model and in hist_train alike.  Two-level inputs dropped by 0.485 of the
samples or more in every half (nine Gaussian cases and the POD levels of every
termination at 1.71, 1.80 and 1.89 V), while a random monitor's drop is
0 +/- 0.71 sqrt(S), largest 0.04 S in 2,000 draws at 4,096 samples.  The
random-monitor case in ``tests/test_histogram.py`` now passes, and the logic's
cocotb bench has a random and a garbled monitor that never lock.

6.4 Training logic missed the core clock
----------------------------------------
The eight-slice logic missed 10 ns by 21.2 ns at ss_100C_1v60 with the 5 %
derate, inside hist_train; alone it missed by 18.54 ns on 44 cells and held
3,143 generic cells, because each code and half was judged in one cycle of
wide arithmetic.  Fix: a code is evaluated in 10 cycles during the next
code's dwell.  The eight-code history turns past fixed taps, and one
registered two-cycle subtractor forms the differences, both shift-and-add
products (the peak rule's largest x 315 and the FoM's separation x count)
and the FoM comparison.  A dwell under 10 cycles (38 after code 67) holds
the code until the evaluation is done, and a sweep ends 71 cycles after its
last code, so a training at the model harness's settings takes 280 cycles
more of 10.0 million.  hist_train alone: +1.76 ns at ss_100C_1v60 and +0.19 ns
hold at ff_n40C_1v95, 1,879 generic cells (60 % of before: half was the aim,
and attempts with one stage a cycle, a carry-select subtractor and a
bit-serial FoM comparison were larger or slower) and 458 flops against 375.
An Icarus run of the old and the new module on 360 trainings with draws that
do not depend on timing (settle 0 to 5, sample counts 0 to 24, three monitor
patterns) gave no difference in codes, terminations, time-outs, FoMs or
peaks; the unit bench (9 cases) and the logic bench (21) pass.  The model
harness's sampler draws a monitor value every core cycle, so the longer
sweep ends move later draws: at its seed 1 one slice's Vref code moved by
one; at seed 11, which the model benches use, every code stayed the same.

6.5 Adders mapped as ripples
----------------------------
ABC maps an adder as a ripple of majority cells (0.9 ns each at
ss_100C_1v60) whenever its estimate fits 10 ns, so a 17-bit difference
behind a select missed by about 1 ns, and a decoded select with 67 loads
took 6.2 ns.  A carry-select form was folded back into a ripple by an
unrelated change (+0.74 ns became -0.60 ns).  Fix: no carry chain longer than
9 bits in a cycle, and wide enables and selects come from their own flops.

7. Strobe path
==============

7.1 Fixed fine capacitors could not follow the taps
---------------------------------------------------
The first delay line put seven switched 1 x 1 um MIM units on each of two
inverter nodes ahead of the coarse line.  A tap (forward and return NAND) is 85
to 140 ps over the corners, while the MIM units do not move with the
transistors.  One tap less seven fine steps was therefore 32.0 ps at the fast
corner (``dqs_delay_short``, fast), and the lane's typical strobe table had fine
step 1 shorter than step 0.  Fix: the fine stage interpolates across a replica
tap.  The early edge is ``clk_in``, and the late edge is ``clk_in`` through a
copy of one tap's forward and return NAND.  Eight identical tristate inverters
drive ``mix``, and ``code[2:0]`` sets how many take the late edge (weights 4, 2
and 1).  The span of the eight segments is the replica tap, so the step across
a tap follows the tap at every corner and every code step adds delay by
construction.

7.2 Interpolator nonlinearity
-----------------------------
The first interpolator had the signal device at the segment output and a single
W = 1/1 buffer on each edge.  Over taps 0 and 1 of the ``dqs`` bench, the
falling-edge steps fell from 20 ps to 0 across the fine codes, and the step
across the tap went back by 22 ps at typical and 11 ps at slow.  A disabled
branch shared its floating node with ``mix``, and the buffer delay changed with
the number of segments on its edge.  Fix: the enable device sits at the output
and each edge has two buffers (W = 1/1, then 3/2).  With an idle turn NAND on
the replica's forward node the span was 13 % longer than a tap, and without it
the falling-edge step across every second tap reached 27.2 ps at slow.  Fix: a
minimum NMOS gate on that node, which gives 23.4 ps at most at slow.

7.3 Strobe table read across a tap change
-----------------------------------------
The ``dqs`` bench steps the code every strobe period while the line runs.  A
code change 150 ps ahead of the rising pad crossing met the previous falling
edge still in the interpolator, so on the falling edge code 7 read only 0.6 ps
later than code 6 (typical, taps 0 and 1).  Fix: the code changes 60 ps after
the rising crossing.  From code 63 on, the falling edge of a tap's last code was
read one tap late, because it was still in the forward line when the tap
changed.  Fix: the last code of a tap is held until its falling edge has turned,
1 to 3 periods for taps 0 to 31.

7.4 Strobe path results
-----------------------
The ``dqs`` bench runs the strobe path as the slice has it (pads with 120 ohm
odt, ``dqs_rx``, ``dqs_delay`` and both data StrongARMs) at 800 MHz through
40 ohm with 50 ps edges.  Every code step adds delay at every corner, the
largest step is 20.7, 23.3 and 19.1 ps, the smallest 3.9, 8.0 and 0.6 ps, and
the range 3,371, 4,387 and 2,738 ps (typical, slow, fast; run ``dqs`` without
device bypass, schematic).  The same runs with bypass gave the same figures
within 0.1 ps.  The rising-edge step across every second tap is the smallest and
the falling-edge one the largest, because the taps alternate by about 5 ps with
the edge direction.  At the fast corner that step fell to 0.6 ps once, so
monotonicity holds there with little margin.  The clk and clk_b duty error was
11.8 ps at slow and 35 and 53 ps at typical and fast with one line and a split
stage; note 7.7 gives the figures with a line for each slicer.

7.5 Strobe path at the crossed corners
--------------------------------------
``dqs_delay_short`` stayed monotonic with steps of at most 24.0 ps at every
crossed corner.  Its duty error from the line's own input was 51.3 ps at
slow_cold.  ``dqs_rx`` held 2 % of the period except at slow_cold (27.5, 26.7
and 31.6 ps at low, high and full input swing).  No fix yet: the case stays on
the pending list, and the strobe path's duty at slow_cold was not run in the
``dqs`` bench.

7.6 Where the strobe's duty error came from
-------------------------------------------
One delay line carried the strobe, and a split stage made sclk and its
complement sclk_b, so every stage's duty distortion moved the odd slicer's
sample.  A deck of the strobe path (pads, odt, ``dqs_rx``, ``dqs_delay``, both
slicers) held at seven static codes gave the high time, less half a period,
after each stage.  The table gives it over codes 0, 7, 8, 26, 64, 128 and
255, as a range where the codes differ.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - After
     - typical (ps)
     - slow, -40 C (ps)
   * - ``dqs_rx``
     - +17.5
     - +29.8
   * - early edge buffers
     - +39.4 to +39.6
     - +59.8 to +60.9
   * - interpolator (``f[0]``)
     - +29.6 to +35.4
     - +65.3 to +75.2
   * - coarse line (``r[0]``)
     - +22.7 to +31.7
     - +55.8 to +71.0
   * - split (sclk)
     - +32.4 to +41.2
     - +78.8 to +94.2
   * - sclk to sclk_b, less half a period
     - +23.8 to +32.7
     - +64.7 to +80.2

The receiver, the interpolator's buffers and the split each add a part, the
coarse line takes back 4 to 10 ps depending on the tap, and each part grows
at -40 C.  No single stage holds most of it, so resizing one stage could not
hold 15 ps at every corner and at -40 C.  Runs: the static-code deck at
typical and slow_cold, not committed (schematic).  The same deck at fast
stopped on the singular-matrix warning of its operating point (note 5.12),
so the fast figure is the ``dqs`` bench's 53.2 ps.

7.7 The odd slicer's edge on a line of its own
----------------------------------------------
Both slicers now clock on a rising edge that travelled through identical
circuits.  ``dqs_rx`` has a second mirror branch, the first mirrored with
dqs_t and dqs_c exchanged, so clk rises at the rising crossing and clk_b at
the falling crossing through the same devices.  ``dqs_delay`` holds two
matched lines (replica tap, interpolator, coarse line and output buffer each)
that share the code complements, the tap predecode and the thermometer, and
the split stage is gone.  The duty of either clock no longer sets a sample
time.  The new ports are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Block
     - Ports
   * - dqs_rx
     - dqs_t dqs_c en clk clk_b vdd vss
   * - dqs_delay
     - clk_in clk_in_b code[7:0] clk clk_b vdd vss

With the second line running in antiphase, the rising-edge step across a tap
fell by about 6 ps at slow (16.2 and 10.5 ps to 9.9 and 4.4 ps at taps 1 and
2, ``dqs_delay_short``), while the fine steps inside a tap grew in sum by
5.4 ps.  Holding the odd line's input low gave back 15.3 and 10.1 ps, so the
cause is the odd line's switching, coupled through the nets that the two
lines share (code complements, pass and ge).  The ``dqs`` bench at fast then
read a step of -5.3 ps, not monotonic.  Fix: the replica tap's NANDs go
from W = 1 to 1.2 um on both lines, which shortens the fine span by 8 % at
fast (a static-code deck there read the steps into taps 1, 2 and 3 as 5.6, 3.2 and 5.8 ps at
W = 1 and 12.0, 9.7 and 12.9 ps at W = 1.2).  Only the rising edge of each
line now matters, so the replica no longer has to serve both edges.
Removing the replica's load gate instead added only 2.7 ps at fast.
``dqs_delay_short`` at slow then read steps of 13.63 to 19.76 ps on both
slicer clocks and a duty error of 4.68 ps.  Runs: ``dqs_delay_short`` at
slow with both inputs, with clk_in_b held low and with the final replica,
the ``dqs`` bench at the three corners, and a static-code deck at fast, not
committed (schematic).

The ``dqs`` bench was run before and after at the three corners and at slow
with -40 C.  The table gives its figures (before / after).

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 18

   * - Figure
     - typical
     - slow
     - fast
     - slow, -40 C
   * - duty error (ps)
     - 35.13 / 3.05
     - 12.05 / 3.92
     - 53.15 / 6.50
     - 88.12 / 6.44
   * - monotonic
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - largest step (ps)
     - 20.83 / 19.00
     - 23.42 / 22.78
     - 19.06 / 20.28
     - 31.29 / 27.27
   * - smallest step (ps)
     - 4.03 / 6.22
     - 7.96 / 10.46
     - 0.59 / 1.44
     - 4.99 / 7.22
   * - range (ps)
     - 3,371 / 3,362
     - 4,387 / 4,380
     - 2,738 / 2,730
     - 4,384 / 4,376
   * - code 0 delay (ps)
     - 657.6 / 586.5
     - 881.3 / 781.3
     - 510.8 / 458.0
     - 821.2 / 734.4

The duty error is 3.05 to 6.50 ps against 15.  Code 0 is 50 to 100 ps
faster, because the two output inverters replace the split's pass gate and
keepers.  At slow with -40 C the largest step is 27.27 ps, against 31.29 ps
with one line.  It is a step across a tap into an odd tap (26.4 ps
on the rising edge at code 120): the wider replica raised the steps across
taps by about 12 ps there, against about 6 ps at fast.  The step row is set
for the slow corner, where 22.78 ps is met.  A replica at W = 1.1 um would
give about half the shift, which by the two runs at fast (-5.32 ps at W = 1,
1.44 ps at W = 1.2) leaves the fast corner's smallest step near -2 ps, so
the step at -40 C stays open.  Runs: ``dqs`` at typical, slow and fast and at slow with ``--at temp=-40``,
before and after (schematic).

The second line costs CPU.  The table gives the ``dqs`` bench's CPU seconds
a run (one corner, three or four runs side by side on the machine).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Corner
     - Before
     - After
   * - typical
     - 815
     - 1,225
   * - slow
     - 797
     - 1,208
   * - fast
     - 911
     - 1,446
   * - slow, -40 C
     - 783
     - 1,212

Device bypass stays on and taps past the selected one stay static on both
lines, so the cost is that of the second fine stage and of the taps in use.
No measurement was cut.  The lane's strobe table and the idle-exit deck
instantiate ``strobe_path`` and carry the second line too.  Both still run at
typical with the new cells: the strobe table (``lane.dqs_table`` with ZQ
and pull-up codes 16) read 64 codes, code 0 at 598.6 ps and code 63 at
1,423.3 ps, and the idle exit (``front.idle_exit``, code 26) settled the
strobe 2.96 ns after rx_en with no edge lost.  In idle both slicer clocks
now rest low, where sclk_b rested high before.

In the clean-clone run of commit b59466d, with the StrongARM of note 3.14 on
both clocks, the ``dqs`` bench gave a duty error of 2.98, 4.12 and 7.00 ps at
typical, slow and fast and 5.58 ps at slow with -40 C, a largest step of
18.88, 22.79 and 19.77 ps (27.38 ps at -40 C), a smallest step of 6.14, 10.39
and 1.65 ps, and 1,186, 1,207, 1,386 and 1,021 CPU seconds (schematic).

7.8 Strobe receiver at slow_cold
--------------------------------
``dqs_rx`` (block bench, three strobe swings with 200 ps edges) now also
reads the spacing, the clk_b rise less the clk rise less the spacing of the
strobe crossings, which is what reaches the odd slicer.  The table gives the
slow_cold figures.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Swing
     - duty before (ps)
     - duty after (ps)
     - spacing after (ps)
   * - low common mode
     - 27.5
     - 22.3
     - 0.0
   * - high common mode
     - 26.7
     - 26.2
     - 0.0
   * - full swing
     - 31.6
     - 28.0
     - 0.0

Each clock's duty no longer moves a sample: both slicers clock on rising
edges made by mirrored branches, so the bench's symmetric strobe gives the
same delay to both and the spacing is zero in the schematic.  The budget's
2 % of the period should now bound the spacing, which mismatch between the
two branches and the two lines sets in silicon, not the duty.  The
second branch draws mirror currents of its own: the receiver takes 437,
1,055 and 730 uA at low, high and full swing at slow_cold, against 289, 679
and 483 uA with one branch.  Run: ``dqs_rx`` at slow_cold (schematic).

With the two lines, ``dqs_delay_short`` (codes 0 to 19) stayed monotonic at
all four crossings, with steps of 9.2 to 20.8 ps and a duty error of 1.5 to
4.5 ps, and ``dqs_rx`` gave a spacing of 0.0 ps at all four, its duty
distortion reaching 19.2 ps at fast_rc_high and 28.0 ps at slow_cold.  Runs:
``dqs_delay_short`` and ``dqs_rx`` at slow_cold, fast_hot_low, slow_rc_low and
fast_rc_high, outside CI (schematic, commit b59466d's cells).

8. Crossed corners
==================

Each block's shortest bench was run once, outside CI, at four crossings that
the specification's ranges allow: slow_cold (ss, 1.71 V, -40 C), fast_hot_low
(ff, 1.71 V, 105 C), slow_rc_low (ss transistors with low resistors and
capacitors, 1.71 V, 105 C) and fast_rc_high (ff with high resistors and
capacitors, 1.89 V, -40 C).  ``make block NAME=... CORNER=...`` runs them.  The
table gives what failed and what became of it; every other block met its budget
at all four (schematic).

.. list-table::
   :header-rows: 1
   :widths: 18 20 32 30

   * - Block
     - Crossing
     - Result
     - Outcome
   * - zq_swap
     - slow_cold
     - standard-Vt gates near off, pull-down after ZQ 34.89 ohm
     - mended (note 4.3), 40.66 ohm; kept as row ``zq_pulldown_slow_cold``
   * - ring_osc
     - slow_cold
     - 148.7 MHz with dither, against 150 MHz
     - mended (note 3.10), 154.2 MHz (153.9 MHz in the ``ring`` bench);
       kept as row ``ring_frequency_slow_cold``
   * - rx_amp
     - fast_hot_low, slow_rc_low
     - gain 3.49 and 3.74 against 4
     - fast_hot_low mended (note 3.19), 4.08; slow_rc_low 3.88 at 0.42 VDD,
       listed (note 3.11, ``budget-rx_amp-crossed``)
   * - dqs_rx
     - slow_cold
     - duty distortion 22.3 to 28.0 ps against 25 ps; clk_b to clk spacing
       0.0 ps, since each slicer clocks on its own rising edge
     - listed (note 7.8, ``budget-dqs_rx-crossed``); the budget belongs on
       the spacing
   * - strongarm
     - slow_cold
     - at 0.8 V, below both uses, none of 11 decisions resolve; 5 mV at
       1.26 V in 255 ps, and 1 mV at 0.86 V in 619 ps against the ZQ step's
       650 ps
     - met where the cell is used (notes 3.15 and 4.4); the ZQ rows hold at
       slow_cold
   * - predriver
     - all four
     - switched capacitance 1,049 to 1,177 fF at code 31 against 1 pF, as at
       the three corners
     - listed (note 1.9, ``budget-predriver-cap``)

The ZQ, odt trim, pin capacitance and DAC benches met their rows at all four
crossings: pull-down after ZQ 38.48 to 41.08 ohm, termination within +4.3 % and
-3.4 %, pin at most 564.8 fF, DAC 0.718 to 0.794 V at code 0 and 1.608 V or more
at code 127.  The ring oscillator, attenuator, serializer (duty error at most
10.2 ps), predriver gate edges (64 to 139 ps) and the StrongARM at its working
common mode met their budgets.  The far-end edge skew was not run at the
crossings.  The two mended cases are
rows of the project's configuration: each runs its bench at the slow corner
with the temperature set to -40 C, which is slow_cold, while the configuration's
corners stay the locked three.  The new ``ring`` bench also holds the ring
between 150 and 400 MHz at the three corners (255, 170 and 392 MHz with dither
off, typical, slow and fast; clean-clone ``.ci/run`` of commit 077df9f).  The failures that were listed stay on the
pending list, not as rows.


9. Logic and model
==================

9.1 Strobe sweep period from flickering window edges
----------------------------------------------------
dqs_train measured the period between the starts of two neighbouring passing
runs.  At a window edge a code flickers between pass and fail, which makes
one-code runs: in the logic bench's cut-window case the runs 123, 125 and 127
to 255 gave a period of 2, so the training stepped back from code 191 to 127.
The same fault moved the typical and fast codes 3 to 5 codes off the model's
window centre.  Moving back from the widest run by a whole number of periods
stays imprecise even with a clean period, because an integer period taken five
times is already one or two codes off.  Fix: a run closes only after more than
two failing codes, and runs shorter than four codes that touch neither end of
the range are dropped.  The code is half the first whole run's width back from
the true end of the run that starts at code 0, or the centre of the first whole
run where that falls below code 0.  When every run is cut by an end of the
range, the centre of the widest run is taken, as before.  In a Monte Carlo of the logic
bench's tables, run outside CI on the model, one slice lands within one code of the model's window centre in 99.97,
99.6 and 100 % of draws at typical, slow and fast.  The cut-window case passes
at the bench's seed, but at two of four other sampler seeds one slice took code
191 against 189 +/- 1: the four codes at the cut edge fail together about a
fifth of the time with an 8-word window, which no rule of one pass or fail a
code can settle.

9.2 Half-speed word phase lost a core cycle
-------------------------------------------
A half-speed word spans two core cycles.  The rate rule kept the full-speed
bit latency modulo 16 bits, which says nothing of which core cycle starts the
word, so with the DRAM side starting half-speed words on the controller's word
tick the words came back 8 bits off at read latencies of 9 and 17 bits and
right at 3 and 25.  The model bench saw every half-speed bit wrong at typical.  No rule on the
full-speed state can settle it, because the DRAM's half-speed word phase is not
seen at full speed.  Fix: on a switch to half speed the logic restarts the
capture on a word tick, asks for the training word (``train_pattern``), finds
it, and restarts one core cycle later where the word starts 8 bits from the
rule.  Every code is kept, and only the word alignment is found again with the
known word, never from received data.  The half-speed latency is then the
full-speed one plus three core cycles, and the bench's sweep of read latencies
(1 to 32 bits, both half-speed phases, one slice 1 to 3 bits late) aligned 64
of 64 runs, against 31 before.

9.3 Strobe path on through Vref training
----------------------------------------
The sequencer switched the strobe path on with the receive path, so dqs_rx and
dqs_delay ran through the ZQ and Vref steps, where nothing uses them.  Besides
the power, the Verilator training at 4,096 and 65,535 samples a code took 389
CPU-seconds with the strobe running.  Fix: the strobe path is switched on at
the DQS step, and the sweep starts IDLE_SETTLE core cycles later.  The same
training and three 10^6-bit runs then took 71 CPU-seconds (a harness run
outside CI on the logic bench's typical tables, model).

9.4 Front-end threshold search chattered
----------------------------------------
The threshold deck (``benches/front.py``) ramps the pad by 0.28 mV of att a
decision.  In one slow mismatch sample the odd slicer chattered about its
threshold and the search refused the run as not monotonic.  Fix: the switch is
placed after as many decisions as hold the old value, which equals the first
changed decision without chatter, and chatter over more than four decisions is
still refused (``tests/test_front.py``).

9.5 The edge model missed isolated bits
---------------------------------------
The first-order edge model (one fall and one rise, each measured after a long
run) put the pad eye at 858.8 mV where the typical lane gave 591 mV over the
same 127 bits, 45 % off.  Isolated ones reached about 1.6 V in the model and
1.4 V in the lane: a fall that follows a rise by one UI is up to 287 mV
different from one after a long high.  Fix: the pulse deck also carries an
isolated zero after a long high and an isolated one after a long low (58 bits
instead of 32), the model takes a second response for an edge one UI after the
previous one, and the peak-distortion search covers those patterns.  The model
then gave 595.8 mV and 0.736 UI against the lane's 591 mV and 0.744 UI at
typical (clean-clone ``.ci/run`` of commit 4cc3468, lane bench on the logic's codes, schematic; the model
eye over the lane's own bits).  A pulse deck takes about 74 % more CPU.

9.6 Trained Vref above the data eye's centre
--------------------------------------------
With the second-order edges of note 9.5 the vref bench put the trained Vref 33
to 41 mV above the centre of the full sweep's error-free range in the typical
corner and its five mismatch samples, 73.5 mV at slow and 19.4 mV at fast,
against 15 mV (clean-clone ``.ci/run`` of commit 4cc3468, model fed by
schematic decks).  The first-order model had given 0 to 7.7 mV, because it
drew isolated ones as tall as long runs.  The histogram sets Vref at the
midpoint of the two levels, while the data eye's vertical centre sits lower,
because an isolated one rises to about 70 % of the swing at typical and an
isolated zero falls to about 90 %.  A rule that takes the short edge only
after a long run, which followed the lane more closely (51 against 57 mV rms
at the lane's sampling instants, typical), gave the same 40.5 mV, so the
figure follows the edges and not the rule.  The cause lies in the write path
that drives the line: the pull-up turns on at the delayed data on a rising
edge and off at the undelayed data on a falling one, so a single one is
shorter than a single zero by the delay chain.  Attempt 1 of the row.  The
next step is a predriver whose pull-up turns off at the delayed data too, with
the break-before-make of the falling edge kept by the pull-up gate's feedback,
and then the edge skew, energy and lane again.  The rows vref_training and
vref_training_mismatch stay on the pending list with these figures.

9.7 A short strobe code sampled the bit before
----------------------------------------------
At the slow corner the shortest DQS codes put the sample ahead of the window
of the bit that left with the strobe edge, a whole-bit offset of -1, and the
sampler's table refused it, which stopped the slow model and lane benches in
the clean-clone ``.ci/run`` of commit 1861f61.  Fix: the table adds a fixed
read latency of four full-speed bits (two at half speed, so each slicer keeps
its bits at both rates) to every offset.  Training finds the latency, so the
codes are unchanged; the slow model bench then ran with 0 errors in its idle
and half-speed runs (``signoff sim`` at slow, model on schematic decks).

9.8 Bench slips on the way to the clean-clone run
-------------------------------------------------
Three slips stopped clean-clone runs of ``.ci/run`` and none reached the
design.  The Verilator build folder did not exist in a fresh clone (commit
c74d0eb); the Makefile now makes it.  The logic bench's committed tables went
stale when the sampler's read latency was added (commit 1f53e12), which
``tests/test_logic_bench.py`` caught; they were regenerated by their script.
The edge bench reached the odt trim search through the lane module, whose
unused import had been removed, and stopped at every corner (commit 4cc3468);
it now imports the search itself (commit 44e89d2), and gave 0.30 and 6.43 ps
at typical and slow in the clean-clone run of that commit.


9.9 Pull-up code in the logic
-----------------------------
The pull-up ran at the pull-down's code, because the logic had no search for
it.  Fix: ``zq_cal`` runs a third 5-bit search after the pull-down and the odt
trim, straight then swapped, on the pull-up calibration's own comparator
(``pu_cmp``), with the same time-out when the comparator never changes.  One
``zq_swap`` output serves whichever search runs, since the searches never
overlap.  ``pu_code`` leaves ``dataslice_logic`` for every predriver, is read
in register ``PU_CODE`` and is kept through idle and rate changes; a time-out
shows in ``zq_timeout``.  The logic bench's normal cases find it within one
step of the model's decision at every corner's table, and a stuck pull-up
comparator times out with the pull-down and trim codes still right.  The
model bench at typical found 17, as the transistor search did (``signoff sim``
of ``model`` at typical, schematic decks).

9.10 Monitor ring on in mission mode
------------------------------------
The ring's enable was the receiver's enable, so the monitor slicer ran through
the strobe sweep and mission and kicked the amplifier outputs that the data
slicers share.  Fix: a registered enable in ``slice_ctrl``, high only in the
Vref step while a sweep runs, one core cycle behind the sweep.  The logic
bench's ``ring_enable`` case counts cycles of ring without a sweep and of
sweep without the ring; with the old assignment put back in a scratch copy it
failed with 10,529 cycles of ring without a sweep.

9.11 Logic bench CPU
--------------------
The logic bench built its own copy of the model harness (about 50
CPU-seconds), and pytest reran the bench's normal case and the reset run.
Fix: the bench uses the harness that ``make verilate`` builds, and pytest tests
only the bench's reading of results, the checks on fake harness output and
the planted faults.  The bench printed 250.4 CPU-seconds against 328.0 before
(``signoff sim`` of ``logic``); the figure moved between 250 and 306 with the
machine's load.  An unoptimised Verilator build saved 64 s of compilation and
cost about 100 s of simulation, and was dropped.

9.12 Vref reference phase and budget terms
------------------------------------------
The vref bench's full sweep sampled at the model's eye centre at the trained
Vref, which the bench did not state, with one threshold for both slicers.
Fix: the sweep samples at the centre of the error-free window that a strobe
sweep finds at the trained code, each slicer at its own threshold, and the
bench says so in its output; ``tests/test_sweep.py`` holds the phase against a
brute-force strobe sweep on known edges.  The bench prints the budget terms
beside the error: both roundings (2.9 to 3.2 mV sigma), the histogram
estimate (the spread of the trained code over fixed seeds of the monitor
draw: 3.4 mV at typical, 0 at slow and fast, where every seed gave the same
code), the slicer offsets over the measured DC gain (1.0 to 1.1 mV), their
3 sigma root-sum-square, and the isolated-bit asymmetry as a bias.  Before
the write path's repair the asymmetry was -42, -80 and -27 mV of Vref at
typical, slow and fast, and the error 29.5, 63.0 and 3.9 mV (``vref`` at the
three corners with the calibrated pull-up and the old predriver, model fed by
schematic decks).

9.13 Lean pulse decks of the vref bench
---------------------------------------
The vref bench took 45.5 CPU-minutes against its line of 32.  Fix: the vref
mode alone runs a lean pulse deck (controller driver's gates held off, pad,
odt, attenuator, and the amplifier loaded by the three slicers in reset;
aggressor 2's clock held; device bypass; steps up to 14 ps on the 10 ps
grid; only the pad and att saved).  Against the full deck at typical its
settled levels at att agree within 0.27 mV, its isolated extremes within
0.89 mV and the model's two level means within 0.65 mV, at 101 to 105 against
152 to 156 CPU-seconds a deck.  Leaving the slicers out moved the upper level
by 1.7 mV at 60 ohm, and 20 ps steps put the isolated one's top 2.7 mV low at
40 ohm; both were dropped.  Bypass and 20 ps steps on the threshold deck moved
the thresholds by 0.3 to 0.9 mV and were dropped too.  The bench fell from
485 to 538 to 347 to 417 CPU-seconds a corner.

10. Logic timing
================

The figures in this section come from ``make sta``: a Yosys synthesis of the
eight-slice logic onto sky130_fd_sc_hd, the resizer's buffering and sizing for
the kit's slew, load and fanout limits before placement, and OpenSTA at
ss_100C_1v60 for setup and ff_n40C_1v95 for hold with a 5 % derate and
propagated clocks (a divided clock's latency is its divider's own).  No wire
and no clock tree: the flow's rows judge the routed logic.

10.1 Gearboxes at 800 MHz
-------------------------
The strobe side missed setup by 1.00 ns (a reset flop through a mux into a
reset flop) and the transmit side by 1.82 ns (a read flop with a fanout of
34, a mux, an output flop); a reset flop's clock to output (0.82 to 1.04 ns)
and set-up (0.30 ns) leave no room for a gate at ss_100C_1v60.  Fix: each
half of the deserializer shifts its bit into plain flops on its data edge;
on the opposite edge a two-flop run synchronizer and a Johnson counter of
plain flops, whose feedback gate holds it at phase 0 while run is low, make
a word clock through one clock inverter, and the FIFO entries and pointer
load on it half a strobe period after the last bit.  The transmit side keeps
a go flag in the core, two plain flops take it to the transmit clock, and in
each lane a counter of plain flops and its complement, registered one-hot
phases and four serializer stages of one two-input gate each; the word
registers load in two halves on the word clock's two edges and are read
four transmit periods after each load, which the constraints state as a
multicycle path.  Only the word clocks' pointers and registers and the
transmit output flops carry a reset.  Three traps on the way: synthesis
merged the eight lanes' equal start flops into one that could not drive
eight counters (-0.19 ns), and merged the copy of the counter's last bit
that drives the clock with the bit itself, so the blocks are marked
``keep``; and a decode ``j3 & j0`` as an AND gate missed by 0.02 ns, so the
complement counter makes every phase a NOR.  Before placement the strobe
clocks close with +0.07 ns (the order probe's bound at half speed), the
transmit clock with +0.03 ns, the receive word clocks with +0.17 and
+0.30 ns and the transmit word clocks with +2.41 ns; hold is +0.17 to
+0.38 ns (``make sta``).

10.2 Word boundary one bit earlier
----------------------------------
With its run synchronizer on the control edge, each half's first word holds
the bits taken from the first data edge after the second control edge that
sees run, one bit earlier than before and with the order of the halves
swapped.  The full-speed offset is trained, but the half-speed start, worked
out from the full-speed one, came out one bit off in three of the eight
gearbox cases.  Fix: the first bit is decided on the third strobe edge after
the restart edge, so the half-speed start is 1 + ((full start + 1 - (k mod
2)) >> 1); the order probe samples the odd half's run flag on the even half's
control edge.  The gearbox cases pass at all eight phases.

10.3 Stop writes a part word
----------------------------
When run falls mid-word, the counter runs out its cycle with zeros and the
word clock writes one more, part word.  The core side drains every written
entry while run is low, and the sequencer keeps the strobe on for 15 core
cycles after run falls, so the pointers meet before the next start.  The
counter's last bit drives the clock alone, so no decode can glitch while the
counter shifts zeros.

10.4 Decisions deeper than a core cycle
---------------------------------------
Beside the checker (note 10.5) and the Vref trainer, three core paths missed
10 ns: the words' delay across the slices (-14.8 ns, a chain of eight
comparisons of rotations fed by the half-speed mux), the time-out's compare
of a 24-bit count (-4.5 ns, then gating the count's own increment) and the
strobe sweep's decision (-0.45 ns, a run's length subtracted and compared in
one cycle).  Fixes: the rotations are registered and reduced by a tree over
two cycles; the time-out counts down in units of 256 cycles from each
launch, so it is a compare with zero; the sweep keeps the lengths of the open
run up to the code and up to its end in registers while the code is
measured.  Splitting the sweep's decision over two cycles instead made the
``window_cut`` case find 191 against 189 +- 1 in one slice: the extra cycle
moved which of the window edge's flickering draws each code saw.  That
version was dropped.

10.5 PRBS checker a word at a time
----------------------------------
The checker threaded lock, run count and state through 16 bits: 46 cells deep
and -25.2 ns alone at ss_100C_1v60.  Fix: the 16 predicted bits as XOR terms
of the seven reference bits, lock when one whole word follows from the
previous word's last seven bits and that history is not all zero, and
``word_errors`` registered before a separate counter adds it a cycle later
with the high part's increment taken from the register.  The checker alone
gives +0.68 ns with its counter and +1.87 ns without, in 306 and 165 cells
against 706 (OpenSTA on the checker alone).  ``clear`` also empties the
history, so a lock needs the second word after it.  Each slice keeps one
counter, of the order in use, instead of one in each of its two checkers.

10.6 Reset test through the whole sequence
------------------------------------------
The reset bench never wrote start.  Fix: it trains on the sampler with short
sweeps, reaches mission, idle and mission again (checked in the status
register) and reads every register in each state, and counts each output bit
that is X or Z at any falling core clock edge, and ``tx_even`` and ``tx_odd``
at every falling transmit clock edge too.  Reset now falls after time 0: with
it low from time 0 the strobe reset synchronizers never reset in simulation.
With the plain transmit flops, the outputs stayed unknown until the transmit
clock first ran (16 bits); the output flops now carry the run reset.  The run
gives 0 unknown bits on the logic and 128 (``rx_word``) with the planted
fault, in about 26,500 core cycles (runs of ``logic_reset.py`` by hand;
``tests/test_logic_reset.py`` asserts both counts, and passed in the
clean-clone run of commit a549b0c).  A sequence that stops short is a figure
judged by the project row ``logic_reset_states``, not a crash of the bench,
so that a planted logic slip fails rows (note 10.7).

10.7 Planted logic fault re-made
--------------------------------
The planted logic slip kept the old deserializer's word slot counting while
capture was stopped; that slot is gone.  Two slips of the new deserializer
were tried first: its odd half's counter without the hold gate left the ring
unknown in the four-state cases, which then waited out their cycle limits
(over 20 minutes of the bench), and its odd half's clock taken from the
counter's third bit was absorbed by training, which found the other order of
the halves and a rotation that made whole words.  The fault now turns the
half-speed order probe's sense round: the logic bench reports 3 failed
cases of 21 (both half-speed cases and the read-latency sweep) in
400 CPU-seconds, reset run included.

10.8 Size of the logic
----------------------
The first logic gave 55,446 cells and 8,221 flops on sky130_fd_sc_hd (58,326
generic cells), of which the eight Vref trainers were 25,000 generic cells.
One trainer serving the slices in turn gave 37,177 generic cells and 6,197
flops, but made the Vref step eight trainings long (0.1 s to 0.8 s at
100 MHz at the model harness's registers) and a harness training 130 to 851
CPU-seconds, which the model, vref and lane benches pay at every corner; it
was dropped and the slices train in parallel.  What was taken out instead:
the multiplexed history and one-cycle arithmetic of each trainer (note 6.4),
the bit-serial checkers and one of each slice's two error counters (note
10.5).  The logic now gives 36,885 cells and 8,459 flops (``make sta``);
the flops grew by the trainers' pipeline registers.  Training stays
10.0 million core cycles at the model harness's registers, 0.10 s at
100 MHz, the budget this slice states for it.

10.9 Timing before placement
----------------------------
``make sta`` on the logic of this issue (130 CPU-seconds): setup at
ss_100C_1v60 +1.284 ns on the core clock, +0.027 ns on the transmit clock,
+0.070 ns on every strobe clock (the order probe's bound of half a
half-speed period), +0.171 and +0.302 ns on the receive word clocks and
+2.414 ns on the transmit word clocks; hold at ff_n40C_1v95 +0.173 to
+0.376 ns; every bounded crossing met (+0.78 ns or more), recovery and
removal met with the resizer's buffer trees.  Without those buffer trees the
core reset's fanout put recovery at -97 ns, and with them the gain buffers
on the counters' fanout took 0.2 ns from the 800 MHz paths, which the clock
copy and the complement counter of note 10.1 gave back.  These are figures
before placement: the flow's slack rows judge the routed logic.

10.10 Constraints chosen on the way
-----------------------------------
The first constraint file bounded every asynchronous crossing at one strobe
period, 1.25 ns.  A reset flop's clock to output (0.93 to 1.04 ns under load)
and a plain flop's set-up (0.30 to 0.46 ns) missed it by up to 0.18 ns on
paths with no gate at all: the run flag into the strobe side's synchronizer
and the Johnson pointer bits into the core's.  The bound was taken from the
read schedule instead: a synchronizer input may take two strobe periods
(2.5 ns), which moves the capture's first edge by at most one strobe period
inside the schedule's 1.5 words of margin, and a pointer steps once a word
(10 ns), so its bits are never two steps apart.  The FIFO entry paths keep
their 5 ns bound against the 15 ns between a write and its read.  Two
exceptions are stated in the constraint file with their reasons: the order
probe's flops are timed at the half-speed period, the only rate that uses
them, and recovery and removal into the word clocks' flops are false paths,
because a word clock stands still while its reset changes (the receive
counters are held at phase 0 until run, the transmit counters until go).
Figures: ``make sta``, note 10.9.

11. Layout
==========

The amplifier and the StrongARM are drawn by ``layout/rx_amp.tcl`` and
``layout/strongarm.tcl`` with the kit's Magic device generators, and ``make
layout`` writes their GDS under ``build/layout``.  Each is signed off alone by
``signoff/rx_amp.toml`` and ``signoff/strongarm.toml`` (kind analog: the kit's
KLayout deck and Magic's full rules, an LVS match, and its rows on the
extraction, capacitance only), and every bench of ``signoff/dataslice.toml``
simulates both extractions.  The figures of this section are from ``signoff
run`` and ``signoff sim`` of those configurations on commit dc4c8db unless a
note says otherwise.

11.1 The generators draw at the origin
--------------------------------------
The kit's ``_draw`` procedures reset the box and draw at (0, 0), so every
device of a first script landed on the others.  Fix: each device is made as
a cell of its own and placed with ``getcell``.  A generator centres its
bounding box, so a device with gate contacts on one side only has its gate
0.155 um (NMOS) or 0.1775 um (PMOS) off the placement point, which is off the
5 nm grid for the PMOS.  The StrongARM's placement takes the offset back, and
its PMOS gate contacts sit 0.325 um out (the kit's default is 0.32 um), so
the offset becomes 0.18 um.

11.2 Generator defaults against a compact row
---------------------------------------------
Below L = 0.26 um the generators alternate gate contacts top and bottom,
which put unlike gates of the amplifier's pair 0.15 um apart and broke poly.2
and li.3 in the StrongARM.  Every PMOS grew its own n-well over the facing
NMOS row (diff/tap.9, nwell.2a), and guard rings that share a side in two
subcells gave two sets of contact cuts (licon.2).  Fix: ``min_allc 0`` with
the contacts of a unit strapped by poly, li and m1 bars (in at the top and
ref at the bottom in the amplifier), ``dev_sub_type {}`` on every StrongARM
PMOS with one n-well drawn for the cell, and the amplifier flattened before
its ports are made, so a shared ring side becomes one contact.  Smaller
rules met on the way were generator gate pads under the m1 area rule
(met1.6, grown), 0.265 um gaps between StrongARM devices whose two fingers
are 1.25 um wide (widened to 0.285 um), gate landings 45 nm too close to the
source and drain columns (met1.2), and a shield via too close to the
crossing vias (met2.2).  A script that loaded its own saved ``.mag`` painted
over the last run, so the StrongARM script writes only the GDS and ``make
layout`` starts each block in an empty folder.

11.3 Amplifier outputs coupled to the tail
------------------------------------------
The first amplifier (a scratch version of the script, not committed)
carried 14.5 fF on each output, 9.7 fF of it coupling to
tail through full-height m1 on the interleaved drain and tail contacts of the
pair.  Fix: m1 over the upper 40 % of the drain contacts and the lower 40 %
of the tail contacts, which left 9.4 fF (outp) and 9.7 fF (outn), 4.5 fF of
it to tail.  Shortening that m1 moved the dummies' middle strip up to
10.215 um, the dummy joint ending at 10.2 um missed it, and LVS found the
dummy gates floating (four lvt devices against two, tail in two pieces).
The joint now reaches 10.3 um.  The outputs leave the east edge on m2 1 um
apart, each about 17 um of m2 inside the cell where note 3.18 planned 8 um,
because the tail row sets the cell's width and the loads sit east of the
pair row.  The table gives the amplifier's extracted capacitance on its
nets, each the sum of the capacitors that touch the net.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - C (fF)
     - Largest parts
   * - in
     - 4.96
     - vss 2.10, tail 1.11, outn 1.03
   * - ref
     - 5.49
     - vss 1.75, tail 1.71, outp 0.96
   * - outp, outn
     - 9.37, 9.69
     - tail 4.55 and 4.44, each other 2.29
   * - tail
     - 55.08
     -
   * - bias
     - 24.53
     -

ref carries 0.5 fF more than in, mostly where its m3 passes over the bias
wire near XMD.  The pair's dummies share diffusion with the pair, so their
three terminals are on tail, and the loads' two dummy resistors have both
ends on vss; LVS drops all of them.

11.4 StrongARM offset from an ABBA pair row
-------------------------------------------
The first drawn StrongARM passed DRC and LVS, but its extraction had a
systematic input offset of +5.0 mV at typical (0.006 mV on the schematic),
so every 5 mV decision at 1.26 V failed and resolve_time read 601 ps, the
bench's window.  The pair was one ABBA row of two-finger units: drain_p on
the outer columns and drain_n on the inner ones, the inn fingers on one
continuous gate bar and drain_n's m2 about 1 um longer.  ABBA is
common-centroid but is not its own mirror image when p and n are exchanged,
and the extraction showed drain_p to inp 0.57 fF against drain_n to inn
0.40 fF and inp to tail 0.84 fF against inn to tail 0.55 fF.  Fix: the pair
is a cross-coupled quad in two rows (A B over B A), common-centroid and
mirror-symmetric under the exchange, with every drain and gate route the
mirror of its partner, and the latch crossing on two tracks 0.4 um apart
over the latch NMOS.  The offset fell to 0.50 mV with the quad and to
0.004 mV with the crossing (nominal offset deck at typical on scratch
versions of the script, not committed, then on commit dc4c8db), and no mirrored pair of capacitances on the
inputs, drains or latch nodes differs by more than 0.05 fF.  The
configuration's row ``offset_systematic`` (at most 1 mV, nominal cell at
every corner) holds it.

11.5 StrongARM latch nodes over 3 fF
------------------------------------
The first drawing (a scratch version of the script, not committed) put
4.5 fF on each latch node against the review's 3 fF, much of it from the generators' full-height m1 on every contact column
and 0.8 fF of coupling to the drain columns inside the latch NMOS.  Fix: m1
trimmed on the latch devices and diffusion-contact coverage of 70 % on the
latch pair and 50 % on the latch-node precharge, which gives 2.97 and
2.98 fF.  The partial coverage adds some source and drain resistance that a
capacitance-only extraction does not show.  Partial m1 on the input pair
would take 0.5 fF from each drain for about 1 ps and was not used, because
of the li resistance at the pair's sources.  The table gives the
StrongARM's extracted capacitance on its port nets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Net
     - C (fF)
     - Schematic estimate (fF)
   * - inp, inn
     - 2.18, 2.17
     -
   * - set_b, reset_b
     - 2.97, 2.98
     - 2.1
   * - set, reset
     - 3.16, 3.16
     - 1.5
   * - drain_p, drain_n
     - 5.42, 5.43
     - 2.0
   * - outp, outn
     - 4.02, 4.02
     - 2.4
   * - tail
     - 9.21
     - 1.1
   * - clk
     - 8.17
     -

The extraction counts coupling on both nets and the li and poly fringe
inside the devices, which the estimates of note 3.15 left out.  The one
mirrored pair left above 0.05 fF is outn to vss, 0.76 fF against 0.83 fF
for outp, because outn's crossing track lies nearer the logic row.

11.6 StrongARM resolve time on its extraction
---------------------------------------------
At the slow corner 5 mV at 1.26 V resolves in 282 ps on the extraction,
against 256 ps on the schematic with its estimates and 300 ps for the row,
so the margin is 6 % where note 3.15 planned 10 % on the schematic.  Scaled
copies of the extracted netlist put the levers in this order: halving every
capacitor gives 258 ps, halving the set and reset wiring saves 10 ps,
halving set_b and reset_b 9 ps (6 ps of it their mutual 0.73 fF) and
halving the drains 7 ps.  A more compact logic floorplan with shorter set
and output routes is the way to the planned margin; moving the drain
precharge next to the pair was estimated at 2 ps and was not drawn.  The
scaled netlists were scratch runs of the slow ``slicer`` bench and are not
committed.  The
cell grew from the planned six rows (about 11.5 x 23 um) to seven rows,
12.25 x 25.49 um, because the quad takes a second pair row.

11.7 Extraction against the schematic
-------------------------------------
The next table sets each drawn block's figures beside its schematic's, at
typical, slow and fast.  The schematic figures are the block benches with
the wire estimates of notes 3.15 and 3.18 (8 fF on each amplifier output),
the extracted ones the analog configurations, where the amplifier outputs
carry the 3.9 fF trunk alone.  The offset sigma of both rows comes from
``signoff sim signoff/strongarm.toml offset`` with and without
``--schematic``, twenty fixed seeds at typical and slow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematic
     - Extracted
   * - amplifier gain at 0.8 GHz, worst of 0.45 to 0.90 VDD
     - 4.61, 3.83, 5.19
     - 4.55, 3.71, 5.21
   * - amplifier DC gain, worst of 0.42 to 0.94 VDD
     - 5.05, 4.30, 5.55
     - 5.12, 4.32, 5.66
   * - StrongARM, 5 mV at 1.26 V (ps)
     - 208, 256, 170
     - 226, 282, 184
   * - StrongARM, 5 mV at 0.86 V (ps)
     - 408, 447, 373
     - 441, 491, 398
   * - StrongARM offset sigma, typical and slow (mV)
     - 5.08, 5.37
     - 3.21, 3.47
   * - StrongARM systematic offset (mV)
     - 0.006
     - 0.004, 0.004, 0.006

The schematic's offset sigma under signoff's samples is higher than the 3.83
and 4.14 mV of ``strongarm_offset``, which draws its twenty samples from the
continuous models in one deck.  The extraction enters each finger of the
pair as a device of its own, and those draws average, where the schematic's
four-finger device draws once; that is the likely reason the extracted sigma
is lower, and it was not checked further.  The extraction also gives each
end dummy the diffusion area of the whole net it sits on (7.6 um² on the
StrongARM's tail, 66 um² on the amplifier's), beside the areas of the
devices on that net, which was read in the netlists and not checked against
the layout.

11.8 Bench slips with the extraction
------------------------------------
Three slips were met on the way to the extracted lane.  The amplifier's block
deck read the tail current from the schematic device ``xm3``, which the
extraction renumbers, so the deck failed on every corner of the analog
configuration; the figure was informative and was dropped.  The first test
for an extraction took every capacitor named ``Cw`` for a wire estimate,
while signoff names the extraction's capacitors ``Cw0``, ``Cw1`` and so on,
so ``signoff sim`` of the amplifier kept 8 fF on each output where 3.9 fF was
meant (gain at 0.8 GHz 3.67 against 3.71 at slow); estimates are now told by
their ``Cw_NODE`` names.  The first clean-clone ``.ci/run`` with the drawn
blocks (commit dc4c8db) passed every configuration and then stopped on its
closing print, because an awk variable was named ``system``, a built-in
function; it is renamed and a missing time now fails the run.

12. Logic through the stock flow
================================

``make flow`` takes the netlist of ``make sta`` through the stock OpenROAD
flow on sky130hd (``flow/config.mk`` and its hooks), then times the routed
design at each corner alone (``flow/flow_sta.tcl``, only that corner's
Liberty loaded, the flow's own extractor and rules run in the session) and
prints the flow bench's figures (``flow/flow_report.py``).  The trials below
are runs of the stock flow in scratch folders on this machine, each named by
its letter, with two of them side by side on the 8 cores; their CPU is the
user and system time of the whole run.  Their timing figures come from
OpenSTA at one corner on the trial's database, with placement or global
route parasitics where a note says so.  The flow of the clean-clone run is
given in note 12.10.

12.1 Constraints and hooks of the flow
--------------------------------------
The flow reads the project's netlist (``SYNTH_NETLIST_FILES``), in which each
word clock, ser2's clock gate, the odd outputs' latches and the
deserializer's hold delays are kit cells (``flow/clock_cells.v``), and the
constraint file of ``make sta``, in which every look-up of a net, a register,
a clock or a pin now stops the run with an error when it finds nothing, and
counts where the count is known (24 word clocks, 8 transmit word clocks, 24
transmit output resets).  ``flow/pre_cts.tcl`` keeps the 24 word-clock
inverters untouched through the tree step (design review, finding V6); the
first trial also kept ser2's clock gate, and the tree builder then stopped
with ODB-0370, because it connects a gate's clock pin to its tree, so the
gate is left free.  The flow bench counts every name that check_setup lists
at either corner but two, the reset input and ser2's forwarded clock port
(note 12.2), so that an unclocked pin fails the row (finding V2; the planted
reports of ``tests/test_flow_report.py`` hold it).

12.2 ser2's clock from the tree
-------------------------------
ser2 now takes its clock from a new output, ``tx_clk_out``, driven by a kit
clock gate held open (``logic/clock_forward.sv``), and the transmit outputs
are timed against that port's generated clock (finding V7).  The tree
builder takes the gate for a macro and drives it from the root, a tree's
latency ahead of the output flops: in trial a at ss_100C_1v60 the outputs
missed by 0.71 ns after the tree step.  ``flow/post_cts.tcl`` moves the
gate's clock pin onto the net that drives the leaf buffer of lane 0's even
output flop, and the gate and its port buffer beside that buffer; the flow's
own timing repair after the tree step runs in the hook, after the move
(``SKIP_CTS_REPAIR_TIMING``).  Taken from the leaf itself (trial a, fast
corner), the forwarded clock came 0.18 ns too late for the even outputs'
hold, because the gate and a delay cell that the flow had made of its port
buffer added 0.35 ns.  ser2's even latch closes on its clock's rising edge
and its odd latch on the falling edge; their set-up is 177 ps at slow and
93 ps at fast in the ser2 block bench, and their hold -118 and -89 ps, so
the constraints ask 0.25 ns of set-up (0.07 ns for the skew of ser2's clock
pair) and no hold.

12.3 The odd output half a period later
---------------------------------------
Both serializer outputs left their flops on the rising edge, while ser2's
odd latch closes on the falling edge, so the odd bit had half a period
against ser2's clock, and at ss_100C_1v60 a flop's clock to output (0.7 to
1.0 ns placed) leaves nothing of 0.625 ns.  A flop on the falling edge after
it would leave the same half period for a flop-to-flop path (a plain flop's
clock to output and set-up take about 0.9 ns there, from the reports of
``make sta``).  Fix: the odd output passes a kit latch open while
the transmit clock is low, with the run reset (``logic/output_latch.sv``), so
it changes half a period after the even one and each has a whole period
around ser2's edge.  The flop's output reaches the latch while it is open:
the latch borrows, and at ss_100C_1v60 with a slow input it may borrow only
about 0.15 ns.  Left to the placer, the latches sat by their pins up to
350 um from their flops and missed by 0.43 ns (trial c, global route);
putting each on its flop after global placement moved the long wire into
the stage before (-0.21 ns, trial e).  ``flow/post_global_place.tcl`` now
puts each lane's output flops, the odd latch and both port buffers on the
lane's last serializer stage but one, and the port buffers, which the flow
makes delay cells, become ``sky130_fd_sc_hd__buf_4`` and are kept with their
nets, so that each long wire to a pin is driven by a buffer.  The simulation
benches take the odd output after the latch has closed, at the rising edge
(``logic/bench/slice_model.sv``, ``tests/logic_gearbox/gearbox_cases.py``),
and the one-gate check counts a latch on the edge that closes it.

12.4 Two corners in one session
-------------------------------
With both corners loaded, the flow gives each word clock the slow corner's
latency up to its divider at the fast corner too: a path from the odd
deserializer's shift register into its FIFO entries showed a hold miss of
0.60 ns at fast in a two-corner session and +0.05 ns at fast alone (trial c,
global route).  The flow's repair chased such misses and put two buffers
into an 800 MHz shift path (-0.22 ns at slow, trial c).  Fix: the FIFO
entries take a copy of the shift register (``logic/deserializer.sv``), so
each shift flop drives only the next and its copy, and
``flow/pre_floorplan.tcl`` keeps the shift nets, the copies' nets and their
hold delays from the flow's repair from the start.  The copy's paths into
the odd entries then held their data 0.043 ns short at slow with 0.79 ns of
set-up slack (trial e, after the tree); one kit delay cell after each bit of
that half's copy holds them (``logic/hold_delay.sv``).  On both halves
(trial g) the delays took the even half's entries, which held with 0.25 ns
to spare in trial e, to -0.036 ns of set-up at slow, so only the odd half
has them.  In the flow of the clean-clone run of commit 8a26e2d the even
entries held 0.025 ns short at slow after global routing (OpenSTA at slow
alone with the global router's parasitics) and met once routed (note
12.10).  The trap is the one that ``signoff help closing`` gives for
divided clocks.

12.5 Routing work
-----------------
The first detailed-routing pass of trial a (40 % utilisation, placement
density 0.45, the platform's even 20 % layer adjustment) left 24,897
violations, 13,399 of them shorts on met1, which carried 677 mm of the
1,510 mm of wire while met3 and met4 carried 194 mm; the pass took 23.8
CPU-minutes.  Trial b (30 %, 0.35) left 21,773 in 19.4 CPU-minutes: a sparser
floorplan changes little, as the architecture's two earlier trials found.
With 90 % of met1 taken from the global router (``flow/fastroute.tcl``),
trial c (40 %, 0.60) left 13,183 after the first pass (met1 312 mm, met3
412 mm), in 14.7 CPU-minutes, and trial d (50 %, 0.65) 13,980; trial c's
detailed routing reached 0 violations in 111.5 CPU-minutes and 30.2 minutes
on the clock with 4 threads, of which 13.8 were its pin access and 11.8 the
re-route after antenna repair.  Trial c took 152.5 CPU-minutes and 51.1
minutes on the clock in all (global placement 9.1, global routing with its
repair 20.8, and its own pin access 14 of those).

12.6 Extraction read back
-------------------------
The flow's SPEF names the clock tree's cells with escaped brackets
(``clkbuf_0_sclk\[0\]``) that its database spells plain, so OpenSTA left
those nets unannotated when it read the file back (183 warnings in trial
c).  The per-corner timing runs the flow's own extractor and rules in its
session instead.

12.7 The transmit start and the run reset
-----------------------------------------
In trial a the transmit lanes spread over 600 um, and the start flag from
one synchronizer flop reached the far lanes 0.32 ns late at slow.  With the
transmit pins and the transmit words at the left end of the bottom edge
(``flow/io_constraints.tcl``), the miss was 0.074 ns (trial g, after the
tree, 40 % utilisation) and 0.121 ns (trial h, 45 %).  Each lane now takes
the flag through a start flop of its own on the way (``logic/tx_gearbox.sv``),
and every lane starts on the same edge, one transmit period later than
before.  Placed by their lanes, those flops left the miss where it was
(-0.092 ns, trial i, after the tree): one flop still drove eight lanes
across the transmit side, through one buffer, in a period.  They are now put
beside the synchronizer after global placement, so that the flag crosses to
each lane from one flop to one flop.
The run reset's release into the transmit output flops and the odd latches
missed recovery by up to 0.41 ns (trial a, after the tree); what feeds them
is 0 until go, two words after the release, so the constraints check
recovery and removal into them one period later.

12.8 ser2's clock between the odd set-up and the even hold
----------------------------------------------------------
The odd output leaves its latch later than the even one leaves its flop
(gate to output 0.87 ns against a reset flop's 0.75 ns at ss_100C_1v60, 0.27
against 0.23 ns at ff_n40C_1v95, in OpenSTA on the kit's Liberty with 8 fF
and 0.1 ns edges), so the odd outputs bound ser2's clock from below at slow
and the even outputs from above at fast.  With the gate on the branch net,
trial i after the tree gave -0.071 ns of set-up at slow (tx_odd[1]) and
+0.119 ns of hold at fast.  ``flow/post_cts.tcl`` adds one
``sky130_fd_sc_hd__clkbuf_2`` between the gate and its port buffer; on
trial i's tree the same outputs then gave +0.074 and +0.060 ns.

12.9 Estimates after global routing
-----------------------------------
In the flow of the clean-clone run of commit 8a26e2d, OpenSTA at slow alone
with the global router's parasitics gave lane 1's Johnson and phase paths
-0.104 ns (a ``dfxtp_1`` with three loads took 0.83 ns from its clock) and
the even entries' hold -0.025 ns; the flow's repair had reported its worst
misses on the forwarded clock (-0.96 ns at tx_odd[1]), which the two
corners' latencies mix into one session, and stopped after 8 and 23
seconds.  The routed design with its extraction met both (note 12.10).  A
change that made the transmit lanes' smallest plain flops one size larger
and gave the even copy a buffer of its own was committed (a8de632) and
taken out again (4bf8d25) once the routed figures were in, unrun: it is no
part of the design.

12.10 The routed logic
----------------------
The flow bench of the clean-clone ``.ci/run`` of commit da623ef (``make
flow`` inside ``signoff run``, 8 threads, 40 % utilisation, placement
density 0.60 with the congestion target of note 12.12, 90 % of met1 taken
from the global router) routed the logic with 0 DRC violations, no net left
over the antenna ratio after two repair passes, and nothing listed by
check_setup at either corner but the two ports of note 12.1 (no unclocked
pin; the reset input without an input delay, and ser2's forwarded clock
port, the source of its own clock, without an output delay and as the one
unconstrained endpoint).
The design holds 43,992 logic cells (clock tree, repair buffers and antenna
diodes included) and 103,461 fill, tap and decap cells; the logic cells
cover 494,367 um² of a 1,014,773 um² core (48.7 %).  The worst slack of
each clock family, in ns, with the flow's extraction and only the corner's
Liberty loaded:

.. list-table::
   :header-rows: 1

   * - clocks
     - setup, slow
     - setup, fast
     - hold, slow
     - hold, fast
   * - core ``clk``
     - +1.258
     - +2.128
     - +0.223
     - +0.095
   * - transmit ``tx_clk``
     - +0.074
     - +0.523
     - +0.176
     - +0.068
   * - ser2's ``tx_clk_out`` (the transmit outputs)
     - +0.264
     - +0.759
     - +0.218
     - +0.077
   * - strobes ``sclk[0..7]``
     - +0.069
     - +0.288
     - +0.042
     - +0.041
   * - receive words, even
     - +0.413
     - +0.616
     - +0.357
     - +0.229
   * - receive words, odd
     - +0.070
     - +0.526
     - +0.556
     - +0.229
   * - transmit words
     - +1.985
     - +4.060
     - +0.924
     - +0.311

The rows take the worst of all: setup +0.069 ns at slow (strobe 7's
paths, with an odd word clock's entries, which pay for their
hold delays, at +0.070) and +0.288 ns at fast, hold +0.042 ns at slow and
+0.041 ns at fast.  Clock tree latency from the port, least to greatest
over the registers, and the set-up skew of each family's worst path, in ns
at slow and fast: core 1.227 to 1.502 and 0.484 to 0.592 (skew 0.199 and
0.081); transmit 0.909 to 1.098 and 0.358 to 0.429 (0.064, 0.026); strobes
0.438 to 0.547 and 0.175 to 0.214 (0.139, 0.054); receive words 2.612 to
3.399 and 0.959 to 1.193 (0.025, 0.010), through their divider registers;
transmit words 3.502 to 4.210 and 1.304 to 1.509 (-0.161, -0.029).  The
flow took 33.0 minutes on the clock and 145.4 CPU-minutes, beside the
benches of the same run, and the two timing runs 0.5 minutes and 0.5
CPU-minutes more.  The run of commit 8a26e2d, with the placer's own
congestion target and the flow's antenna loop, had given setup +0.068 and
+0.291 ns and hold +0.044 and +0.042 ns on 43,828 logic cells, in 54.1
minutes on the clock and 176.5 CPU-minutes.

12.11 Slips on the way
----------------------
- The first copy of the shift register kept the shift register's bit 0,
  which then drove nothing; the flow's floorplan removed its nets, and the
  hook that counts the kept nets stopped trial e (240 found, 256 expected).
  The shift register now has bits 7 to 1.
- Synthesis named the copy's flops after the delay cells' inputs
  (``holds[k].delay.a_reg``), so the hook's first net pattern found only
  the shift register; it now looks the nets up by those names.
- The first hook kept ser2's clock gate from the tree builder with
  dont_touch (ODB-0370, note 12.1), and the first post-tree hook could not
  move the gate's output onto the new clock buffer while its net was kept
  (ODB-0372); the hook lifts and restores that mark around the move.
- Verilator reads a comment whose first word is "verilator" as a directive
  (BADVLTPRAGMA), which two drafts of the latch's comment did; and in the
  whole harness it reports no latch in the latch's block (NOLATCH), which
  is silenced in ``logic/output_latch.sv`` alone.
- The one-gate check stopped on the latch, a cell type it did not know; it
  now counts a latch on the edge that closes it, found by evaluating its
  enable with the clock low and high.
- ``report_design_area`` writes to the log, not to a redirected report, so
  the first per-corner design report had no area; ``flow/flow_sta.tcl``
  computes the cell and core areas itself.  ``report_clock_latency`` gave
  negative latencies in its crossed blocks (rise to fall) for a strobe
  clock whose registers hang on both senses; the records take the
  same-sense blocks and the set-up skew of ``report_clock_skew``.


12.12 The flow's cost after the first CI time-out
-------------------------------------------------
The project's CI run of commit 3d226fc did not finish inside its 120
minutes: it was still in ``signoff run`` when it was stopped.  That commit
took the flow's threads from ``nproc``, and nproc honours
``OMP_NUM_THREADS``, which ``signoff`` sets to 1 for every bench, so the
flow ran on one thread.  The first clean-clone run of commit d3d9764 showed
it (OpenROAD printed "Using 1 thread(s)", and its global routing was still
running after 13 minutes on one core, where trial o below took 3.8 minutes
in all) and was stopped; ``flow/config.mk`` now asks nproc without that
variable.  The run of commit 8a26e2d, whose threads were a fixed 8, had
used 8.

The flow's CPU was cut as well, toward the architecture's line of 100
CPU-minutes.  The run of commit 8a26e2d spent it as follows: global
placement 27.0 CPU-minutes, global routing 19.1 (13.0 of it the router's
pin access), detailed routing 119.5, of which the first route took 52.4
and its pin access 13.0, and the antenna repair after it two passes of
14.0 and 15.4 CPU-minutes of pin access and 11.4 and 8.3 of routing (47
nets, then 2, then none), and the final report 2.4.  The trials below ran
in scratch folders on this machine.

- Trial l: global placement stops at a routing congestion estimate of
  1.10 (``-routability_target_rc_metric``), where the placer's target of
  1.01 had never been reached in 20 reverting iterations (best 1.066), and
  the global route step's antenna repair with a 30 % margin on the ratio.
  Placement ended after 9 routability iterations, and the first detailed
  pass left 13,500 violations (13,789 before).  33 nets still failed the
  antenna ratio after detailed routing, and two repair passes followed.
  The flow took 149.0 CPU-minutes and 30.8 minutes on the clock, with
  43,992 logic cells and setup +0.069 and +0.287 ns, hold +0.042 and
  +0.041 ns at slow and fast.
- Trial m: the detailed routing of the run's global route with
  ``-no_pin_access`` gave 13,789 violations after its first pass, as with
  its own pin access, so the access points that the global route step
  stores are complete.  The flow's antenna loop, which passes the same
  arguments to its next route, then stopped with signal 6: the new diodes
  have no access points.  Trial n put ``global_route -start_incremental``
  and ``-end_incremental`` around the repair and stopped the same way.
- Trial o (commit 60039f8, trial l's placement): the first detailed route
  without pin access took 47.6 CPU-minutes and left 43 nets over the
  antenna ratio.  ``flow/post_detail_route.tcl`` repaired them with a 30 %
  margin, which found 220 nets, inserted 563 diodes and left 10, then 1;
  the trial was stopped in its third pass.
- Trial p: on trial o's tree-step database, a 100 % margin in the global
  route step still left 43 nets after detailed routing, so the nets that
  fail come from the detailed router's own wiring, which the global router
  cannot see.  The repair without margin took them to 2 and then 0 in two
  passes; global and detailed routing took 117.3 CPU-minutes and 18.5
  minutes on the clock.

The flow now keeps trial l's placement target, routes the first time with
the global route step's access points, and repairs antennas without margin
in its own hook, with pin access on each pass.  The hook writes the nets
left over the ratio and its passes, and the flow bench counts those nets as
violations (``tests/test_flow_report.py`` plants two nets left and a summary
missing).  In the clean-clone run of commit da623ef the first route took
49.2 CPU-minutes and left 43 nets over the ratio, the two passes 23.3 and
20.3 (13.3 of each the pin access) and left 2 and then none, and the whole
flow 145.4 CPU-minutes and 33.0 minutes on the clock beside the benches
(global placement 17.2 of them, against 6.0 in trial o alone), with the
slacks of note 12.10.  It stays over the architecture's 100 CPU-minutes.
