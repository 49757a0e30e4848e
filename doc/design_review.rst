..
   ---------------------------------------------------------------------------
   design_review.rst: review findings of the plan and their cover
   ---------------------------------------------------------------------------

=========================
maldataslice design review
=========================

1. Findings on the architecture
===============================

The plan was reviewed before design work by working concrete cases through it.
Each finding below was fixed in the plan.  The last column names the test or run
that covers it, or says "not built yet" where that part comes later.  Severity is
high where the slice fails its function or a binding row, and medium where a
budget or margin is wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The POD high level (VDDQ) lies above the top DAC tap, and the 60 and
       120 ohm low levels lie below the bottom tap and the NMOS pair's input
       range, so no termination had two peaks.
     - high
     - rx_atten maps 0.25 to 1.0 VDD onto 0.45 to 0.90 VDD ahead of rx_amp.
     - ``tests/test_histogram.py`` places both peaks of each termination at
       least eight codes inside the DAC at 1.71, 1.80 and 1.89 V.  The lane
       bench trains on the attenuated levels measured at the corner.  The vref
       bench trains at every corner and mismatch sample (rows vref_training
       and vref_training_mismatch).
   * - R2
     - On a flat histogram the largest eight-code difference fell on an
       interior code in most draws, so a random Vref locked.
     - high
     - A peak is valid only at 1.6 times its half's mean difference or more,
       and away from the half's first and last four codes.
     - ``tests/test_histogram.py`` (flat and garbled counts).  The logic
       bench's flat histogram at 4,096 samples a code times out in every
       slice, and its random and garbled monitors never lock.
   * - R3
     - Single-code differences wander by about three codes on ISI-flattened
       peaks and miss the 15 mV Vref row.
     - high
     - Eight-code difference, 4,096 and 16,384 samples a code, amplifier gain
       of at least 4, slicer sigma of at most 6 mV.
     - The nine Gaussian cases in ``tests/test_histogram.py``, and the rows
       vref_training and vref_training_mismatch (``vref`` bench).  The fine
       step now takes 65,535 samples a code (P1).
   * - R4
     - The self-synchronizing checker passes an all-zero stream.
     - medium
     - The checker locks on 16 error-free bits (a whole word since finding
       T6), then runs free, and never locks on an all-zero history.
     - ``tests/test_logic_units.py`` (stuck inputs show errors after lock) and
       the logic bench's stuck-slicer case, which ends in "no window".
   * - R5
     - The voltage budget's cursors did not sum to the DC gain.
     - medium
     - Cursors from the channel bench replace the estimate.
     - The channel bench gives 5.04 dB at 0.8 GHz, and
       ``benches/plot_channel.py`` measures a main cursor of 0.83 and an ISI
       sum of 0.16 of the swing in a 50 ohm system (typical, schematic).  The
       lane trains on pulse responses measured at the corner with its own 40
       ohm driver and termination.  The model's peak-distortion budget
       (``model/peak.py``) and the row model_agreement (``lane`` bench) compare
       it with the transistors.
   * - R6
     - The DQS code found on the model ignored the insertion delays of the
       strobe and data paths.
     - high
     - Measure the strobe delay per code from the pads to the slicer clocks,
       and the data delay to the amplifier output, and sample at their
       difference.
     - The model, vref and lane benches measure both at the corner, and the
       lane runs on the DQS code that the logic found on that model.  The
       StrongARM's own sampling instant is not measured yet.
   * - R7
     - The controller's own driver could not be released for a read.
     - high
     - predriver oe holds pd_g low and pu_g high.
     - The lane carries the released controller write path on the DQ pad.
   * - R8
     - The CPU budget left out about half the load.
     - medium
     - A CPU budget per bench.
     - ``.ci/run`` prints every bench's CPU-minutes, and the logic runs under
       Verilator in the model and lane benches.  The flow is not built yet.
   * - R9
     - Strobe duty error was under-booked.
     - medium
     - dqs_rx duty error at most 2 % of the period, slicer clocks within 15 ps.
     - Block bench ``benches/blocks/dqs_rx.sp`` and the dqs bench at every
       corner.
   * - R10
     - The delay range at the fast corner could cut every window.
     - medium
     - 8-bit code, at least 1.0 ns at the fast corner.
     - The dqs rows at every corner, and the logic bench's cut-window case.
   * - R11
     - The energy lines were low.
     - medium
     - Rebuilt energy budget, break-before-make, gated delay stages.
     - The lane measures energy per bit at the typical corner.


2. Findings of the second review
================================

A second reading of the plan found three more cases.  Each one was worked
through again against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - DQS training can pick a different whole bit in each slice, and a
       self-synchronizing checker hides the slip after a change to half speed.
     - high
     - dqs_train must find each slice's whole-bit offset with a known pattern,
       align the words with it and correct it on a speed change, judged against
       a reference that is not reseeded from received data.
     - The logic bench's cases of a strobe one bit late at full and half
       speed and its sweep of read latencies, judged against the words sent,
       and the half_speed rows of the model bench.
   * - S2
     - The eight-code difference saturates the peak count of narrow peaks, so
       the FoM does not order cases by SNR.
     - high
     - The peak is located and validated by the eight-code difference, and
       N_MAX is taken from a narrower difference at the peak.
     - The nine Gaussian cases in ``tests/test_histogram.py``.
   * - S3
     - The idle row cannot fail for a slow analog wake-up, because the model
       has no wake-up time.
     - medium
     - Simulate idle exit on the transistor receive and strobe paths at each
       corner, feed the settling time to the model and count errors from the
       first bit declared valid.
     - The model bench runs the idle exit on transistors at every corner and
       sets the logic's settling count from it (rows idle_errors and
       idle_bits); the logic bench's idle cases check the count is waited.


3. Findings after the first lane
================================

The first typical lane (0 errors in 127 bits at typical, 9 at slow) was read
with its netlists, benches and waveforms, and the plan was worked through again
by hand.  The findings below were fixed in the plan before the circuits were
repaired.  No requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On a rising pad edge the pull-down let go before the pull-up took the
       line, so the line was undriven for about 160 ps while its DC current
       still flowed.  At slow the first step stalled below the trained
       threshold, which gave the slow lane's 9 errors.
     - high
     - Break-before-make on the falling pad edge only.  Far-end rise and fall
       through the line within 10 ps of each other at the 120 ohm midpoint.
     - The ``edge`` bench (row ``edge_skew`` of the project's configuration)
       at every corner, and the slow lane.
   * - L2
     - ZQ was found at 0.5 VDDQ by a one-sided search, while the driver works
       down to 0.2 VDDQ, where the fast-corner leg was 16 % lower.
     - high
     - Linearised legs, a rounding search with a half-step shift of the
       reference, and a second search with the comparator's inputs swapped,
       the two codes averaged.
     - The rows ``zq_pulldown`` and ``zq_pulldown_mismatch`` (``zq`` bench,
       three corners and five mismatch samples).  The planted fault of the
       ZQ trim device.
   * - L3
     - The termination legs were untrimmed (+23 % and -17 % at slow and
       fast), which pushed the 120 ohm low level near code 2 to 3 of the DAC.
     - high
     - An odt trim code found against the calibrated pull-down.  Both levels
       of every termination at least eight codes inside the DAC with the
       driver and odt measured at the corner.
     - The ``odt`` bench (row ``odt_error`` of the project's configuration)
       at every corner.  The lane bench prints the DAC margin of every level
       at its corner (``dac_margin_codes``, at least 12.8 codes).  The vref
       rows follow with the vref bench.
   * - L4
     - The DQ pin was 653 to 770 fF, not 200 fF, so the pole with the
       termination was four times slower than planned.
     - medium
     - Folded driver legs and smaller odt switches, at most 600 fF at
       0.5 VDDQ at every corner.  The lane trains on the measured pin.
     - The ``pin`` bench (row ``pin_cap`` of the project's configuration) at
       every corner.
   * - L5
     - No path from the 800 MHz slicers to the 100 MHz logic.
     - high
     - rx_gearbox and tx_gearbox in the logic.
     - ``tests/test_logic_gearbox.py`` (words at one latency, restarts, rate
       changes, and a one-gate check of every 800 MHz path on the synthesized
       netlist) and the logic bench.  The flow's slack rows are not built yet.
   * - L6
     - Fixed capacitor fine steps of the strobe delay left a sizing window of
       about 2 %, and fine step 1 was shorter than step 0 at typical.
     - medium
     - Fine steps that follow the tap they divide.  All 256 codes measured at
       every corner.  The lane takes the shortest code at the target phase.
     - The rows ``dqs_monotonic``, ``dqs_step`` and ``dqs_range`` (``dqs``
       bench, three corners).  ``tests/test_lane.py`` for the code choice.
   * - L7
     - The model put the eye 0.73 UI wide where the transistors gave 0.54.
     - medium
     - The model moves into ``model/`` and is compared with the lane.
     - The row model_agreement (``lane`` bench) at every corner; design note
       9.5 gives the second-order edges it needed.
   * - L8
     - The monitor slicer kicks the data slicers' inputs at random instants,
       while the kick bench clocked one slicer.
     - medium
     - A slow-corner run with all three slicers clocked and the ring running.
     - Block bench ``benches/blocks/kick_three.sp`` at the slow corner, and
       the lane, which clocks all three.
   * - P1
     - The Vref budget had no room for the edge skew and both roundings that
       the row measures.
     - high
     - Rise and fall within 10 ps, up to 65,535 samples a code in the fine
       step, and a 14.3 mV budget.
     - The ``edge`` bench, and the rows vref_training and
       vref_training_mismatch (``vref`` bench).
   * - P2
     - One leg compared at 0.5 VDDQ cannot hold 40 ohm within 10 % at the
       120 ohm low level.
     - high
     - As L2.
     - As L2.
   * - P3
     - Idle and a rate change lose the deserializer's word phase.
     - high
     - The word phase is trained state, restarted at a defined edge.
     - The rows idle_errors, idle_bits, half_speed_errors and half_speed_bits
       (``model`` bench, with the edges lost at idle exit from the
       transistors), and the logic bench's cases of edges lost and added and
       of a phase step during the sweep.
   * - P4
     - The CPU budget was short by at least 30 CPU-minutes.
     - medium
     - Lean decks and a CPU budget per bench.
     - ``.ci/run`` prints the CPU-minutes of every bench from its own
       ``cpu_seconds`` figure, and the README keeps the table.


4. Findings on the trained slice
================================

The slice that trains itself on the model was read with its netlists, its
benches and short decks of its write, receive and strobe paths, and its logic
was synthesized onto sky130_fd_sc_hd and timed with OpenSTA at ss_100C_1v60 and
ff_n40C_1v95 with a 5 % derate.  The plan was fixed as below.  No requirement
or limit was eased.  Rows T10 to T12 name the schematic runs that cover them
now; the extracted cells of the layout cover them again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The pull-up's command was din AND din_late and the pull-down waited for
       din_late and the pull-up gate, so on a falling edge the line was
       undriven for 260 ps at typical and 366 ps at slow.  An isolated one
       reached 68.7 % of the swing against 84.8 % for an isolated zero at the
       far-end pad at 120 ohm, which put the data eye's centre 51 to 91 mV of
       Vref below the histogram's midpoint.
     - high
     - Both sides switch on din with no interlock and no delay line.  The
       pull-down side is the dual of the pull-up side, sized so that both
       gates are on for 0 to 20 ps at either edge.
     - The ``edge`` bench's rows ``edge_overlap``,
       ``edge_isolated_amplitude`` and ``edge_isolated_width`` at every
       corner, and the rows vref_training and vref_training_mismatch.
   * - T2
     - The fix proposed in design note 9.6 (the pull-up released at din_late
       too, the interlock kept) moved the fall 245 ps after the rise and the
       Vref error to +37.5 mV.
     - high
     - Not taken.  The overlap-only predriver of T1 replaces it.
     - The ``edge`` bench at every corner (``edge_skew`` and
       ``edge_overlap``).
   * - T3
     - The pull-up legs ran at the pull-down's code and measured 52.6 ohm, so
       a rise launched about 5.6 % less than a fall.
     - high
     - The pull-up has its own PMOS base, five binary trims and a 5-bit code,
       searched by zq_cal straight and swapped against a pull-down replica at
       the ZQ code.
     - The row ``zq_pullup`` (``zq`` bench, three corners and five mismatch
       samples) and ``edge_isolated_amplitude``.
   * - T4
     - The edge bench measured edges after long runs only (0.30 ps at typical)
       while the isolated one and zero differed by 74 ps in width and 16
       points of swing.
     - medium
     - Rows on the isolated bits at the far-end pad, at every termination,
       with the whole pin at the far end.
     - ``edge_isolated_amplitude`` (at most 0.8 % of the swing) and
       ``edge_isolated_width`` (at most 10 ps) at every corner.
   * - T5
     - The 800 MHz gearboxes miss setup at ss_100C_1v60 by 1.00 ns (strobe)
       and 1.82 ns (transmit): a mux between reset flops.
     - high
     - Plain-flop shift registers at 800 MHz, loads in a divided domain.
     - ``make sta`` (setup at ss_100C_1v60, hold at ff_n40C_1v95, 5 %
       derate, design notes 10.1), the gearbox cases and the one-gate
       check in ``tests/test_logic_gearbox.py``, then the flow's slack rows.
   * - T6
     - The PRBS checker threads lock and state through 16 bits and misses
       100 MHz by 25 ns.
     - high
     - A parallel check of the word.
     - ``make sta`` (design notes 10.5), the checker's unit cases and the
       logic bench's ``stuck_slicer`` case.
   * - T7
     - The planted predriver slip could not be caught while its row missed,
       and costs a vref bench at three corners.
     - medium
     - The slip stays on vref_training, the one row of the model that a
       circuit fault must move.
     - ``tests/faults/predriver_pullup_gate.patch``, the base pull-up gate's
       NMOS entered at a tenth of its width, turns vref_training from 0 mV to
       22.1, 28.0 and 15.5 mV at typical, slow and fast.
   * - T8
     - The vref bench's reference did not say at which phase it samples.
     - medium
     - The phase is the centre of the window that a strobe sweep finds at the
       trained Vref.  The bench says so in its output.
     - ``tests/test_sweep.py`` holds the sweep's phase against a brute-force
       strobe sweep on known edges; the vref bench prints the definition.
   * - T9
     - The reset test saw only the idle state.
     - medium
     - Start, idle and restart with every output checked.
     - ``logic_unknown`` and the project row ``logic_reset_states`` (the
       ``logic`` bench's reset run), and ``tests/test_logic_reset.py``,
       which asserts 0 for the design and 128 for the planted fault.
   * - T10
     - The StrongARM's resolve time has no room for its own wiring (309 ps
       at slow with 5 fF on each internal node).
     - high
     - Wire estimates on every internal node, outside the cell.
     - ``strongarm`` block bench at slow with the estimates of the slicer
       level: 5 mV at 1.26 V in 256 ps against 270 ps for a 10 % margin
       (design notes, note 3.15).  On the extracted cell the row
       ``resolve_time`` of ``signoff/strongarm.toml`` gives 282 ps at slow
       against 300, with latch nodes of 2.97 and 2.98 fF (notes 11.5 and
       11.6).
   * - T11
     - The StrongARM cell holds two ideal capacitors.
     - high
     - Every wire estimate outside the cell.
     - The cell holds kit devices only, and the lane's transistor check
       refuses any other element in it.  LVS of the drawn cell in
       ``signoff/strongarm.toml`` and ``signoff/rx_amp.toml``.
   * - T12
     - Three sizes stand in the way of a symmetric layout.
     - medium
     - Even input-pair fingers, a common unit finger in the amplifier's
       mirror, two fingers for the latch pairs.
     - The netlists: input pair in four fingers a side, latch pairs in two,
       amplifier tail and reference in 32 and 2 fingers of 8 um (notes 3.14
       and 3.17).  ``strongarm_offset`` gives 3.83 and 4.14 mV sigma at
       typical and slow.  DRC and LVS of both drawn cells, and the rows
       ``offset_sigma`` (3.21 and 3.47 mV on the extraction) and
       ``offset_systematic`` of ``signoff/strongarm.toml``.
   * - T13
     - The monitor's ring ran in mission mode and kicked the data slicers'
       inputs, and the threshold deck clocked the monitor a quarter period
       after the data clocks.
     - medium
     - The ring runs only while a histogram sweep runs and the lane holds it
       off.  The data slicers' thresholds are measured with the monitor's
       clock held, and the model takes the slicers' offset spread.
     - The logic bench's ``ring_enable`` case, ``kick_three`` at slow
       (0.00006 mV at the data slicers' instants with the ring gated, 17.3 mV
       with it running), and the vref rows.
   * - T14
     - At slow transistors and -40 C the odd slicer samples about 70 ps late.
     - medium
     - Each slicer clocks on a rising edge of its own receiver branch and
       delay line (design notes, note 7.7), judged by a duty row of the dqs
       bench there.
     - Rows ``dqs_duty`` and ``dqs_duty_slow_cold``: 2.98, 4.12 and 7.00 ps at
       typical, slow and fast and 5.58 ps at slow, -40 C, against 15 ps
       (``dqs`` bench, schematic, clean-clone run of commit b59466d).
   * - T15
     - A pull-up calibrated at 0.5 VDDQ reads 35.5 to 37.1 ohm where it
       launches an isolated one.
     - high
     - Four replica pull-up legs pull against one pull-down replica at the ZQ
       code on a node of their own, balanced near 0.8 VDDQ, with a reference
       that takes out the pull-down replica's chord ratio there.
     - The row ``zq_pullup`` and ``edge_isolated_amplitude``.
   * - T16
     - A dead time makes an edge's timing depend on the termination.
     - medium
     - Overlap only, 0 to 20 ps at every corner.  The energy table carries
       1.4 pJ/bit of overlap.
     - ``edge_isolated_width`` at 120, 60 and 40 ohm, ``edge_overlap``, and
       the energy row of the typical lane.
   * - T17
     - A Johnson counter of plain flops has no defined phase.
     - high
     - One gate in its feedback holds it at phase 0 while capture is stopped.
     - The reset run (no unknown output after reset), the gearbox cases
       with edges lost, added and stopped, the logic bench's idle-edge
       cases, and the idle and half-speed rows.
   * - T18
     - ``make test`` does not fit a 2-core machine.
     - medium
     - Lean pulse decks in the vref bench, the logic bench on the Verilator
       harness that ``make verilate`` builds, and no rerun of sign-off work
       in pytest.
     - ``.ci/run`` prints each bench's CPU-minutes and its longest run on
       the clock; ``budget-cpu`` in ``signoff/pending`` holds what is still
       over its line.
   * - T19
     - The Vref budget's margin came from root-sum-squaring a bound.
     - medium
     - Roundings at their true sigma, isolated bits within 0.8 %, amplifier
       DC gain of at least 5.
     - The vref bench prints each budget term beside its error at every
       corner and sample.
   * - T20
     - The dqs bench had signoff's default time-out and did not finish at
       typical on a busy machine.
     - medium
     - Every bench that runs more than a few minutes sets ``minutes`` from
       its CPU with a 2-core machine in mind.
     - The clean-clone run of ``.ci/run``.

5. Findings before drawing
==========================

The slice whose Vref training is met was read before the amplifier and the
slicers were drawn and before the logic went through the stock flow: its
netlists, the levels above, the constraints and the design notes, with short
block decks, a Yosys run of the deserializer through the stock flow's
synthesis steps and a netgen match of a split input pair with end dummies.
Two more findings came from a trial of the stock flow on the logic.  No
requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The two strobe lines do not match well enough for one shared code
       (a largest step of 31.08 ps in one of four mismatch samples at slow,
       spacing up to 13.5 ps).
     - high
     - Project rows of the dqs bench on five fixed-seed samples at slow, on
       a lean deck around each tap change, and the replica tap, tap gates and
       receiver branches sized for matching.
     - Not built yet: the dqs rows run at nominal only.
   * - V2
     - The stock flow's synthesis removes the word clocks, so their
       constraints apply to nothing.
     - high for the flow
     - The flow reads the clock-cell netlist, every look-up in the
       constraints stops the flow when it finds nothing, and the flow prints
       unclocked and unconstrained pins as violations.
     - The flow rows: ``flow_violations`` counts the router's DRC, the nets
       left over the antenna ratio and every name that check_setup lists at
       either corner but the reset input and ser2's forwarded clock port
       (clean-clone run of commit da623ef: 0 DRC violations, 0 antenna nets
       and nothing else listed at slow or fast), and
       ``tests/test_flow_report.py`` plants an unclocked pin and a missing
       section.
   * - V3
     - End dummies that LVS cannot drop, and nine inner ports that must be
       labelled.
     - medium
     - Every end dummy has drain, gate and source on one net (tail in both
       pair rows, vss elsewhere), and all sixteen StrongARM ports and the
       amplifier's seven are labelled on metal in the top cell.
     - LVS of both cells in ``signoff/strongarm.toml`` and
       ``signoff/rx_amp.toml`` (matched, the dummies dropped), and the
       extraction that every bench of ``signoff/dataslice.toml`` includes.
   * - V4
     - A drawn slicer would carry its wire twice, once in the extraction and
       once in the estimates of the slicer level.
     - medium
     - ``benches/wire.py`` gives every deck the slicer level without its
       in-cell estimates when the netlist holds the StrongARM's extraction,
       and the amplifier-output wire as the 3.9 fF trunk plus the in-cell
       parts of whichever cell is still a schematic (8 fF with both).
     - ``tests/test_wire.py`` and the transistor check of the lane, model and
       vref benches, which refuses a drawn cell simulated from its
       schematic.  prbs_errors on the extracted front end: the ``lane``
       bench at typical, slow and fast in the clean-clone run of commit
       dc4c8db, 0 errors in 127 bits at each corner, eyes 0.809, 0.859 and
       0.858 UI wide.
   * - V5
     - The amplifier's DC gain of 5 holds only at the trained common mode.
     - medium
     - The vref bench's budget takes the gain measured where the slicers
       work, and a pending row gives the block's figures.
     - ``budget-rx_amp-dc-gain`` in ``signoff/pending`` and the stretch row
       ``dc_gain`` of ``signoff/rx_amp.toml`` (5.12, 4.32 and 5.66 on the
       extraction at typical, slow and fast).
   * - V6
     - The stock flow's clock tree step stops on the word clocks.
     - high for the flow
     - The word-clock inverters stay untouched through the tree step
       (``flow/pre_cts.tcl``; ser2's clock gate is left free, which the tree
       builder needs).
     - The flow bench, which fails on a flow that stops (the flow of the clean-
       clone run of commit da623ef ran through the tree step with the 24
       inverters kept).
   * - V7
     - The transmit outputs miss their port budget once the transmit clock
       has a tree.
     - high for the flow
     - ser2's clock leaves the logic from its own transmit tree
       (``tx_clk_out``, a clock gate moved into the tree after the tree step,
       ``flow/post_cts.tcl``), the outputs are timed against that port's
       clock, the odd output is retimed to the falling edge by a latch, and
       the slicer inputs are timed against the strobe trees.
     - The flow's setup and hold rows at both corners (clean-clone run of
       commit da623ef: setup +0.069 and +0.288 ns, hold +0.042 and +0.041 ns at
       slow and fast; the transmit outputs against ser2's clock +0.264 and
       +0.759 ns of setup, +0.218 and +0.077 ns of hold).
