..
   ---------------------------------------------------------------------------
   registers.rst: register map of the slice logic
   ---------------------------------------------------------------------------

======================
maldataslice registers
======================

1. Register port
================

The logic of the eight slices is controlled through one register port in the
core clock domain.  A write takes effect at the clock edge on which reg_we is
high, and one write or one read can be made each core cycle.  reg_rdata holds
the register that reg_addr named in the previous cycle.  Registers are 16 bits
wide, unused bits and addresses read 0, and writes to read-only registers or to
unused addresses are ignored.  Every register takes its reset value while rst_n
is low.

2. Register map
===============

The registers are listed below.  An index i in a name stands for slice 0 to 7
at the address offset i.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 12 52

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CTRL
     - read, write
     - 0x0000
     - Control bits, table in section 3
   * - 0x01
     - STATUS
     - read
     - 0x0000
     - Status bits, table in section 3
   * - 0x02
     - SAMPLES_COARSE
     - read, write
     - 4096
     - Monitor samples a code in the three coarse Vref sweeps
   * - 0x03
     - SAMPLES_FINE
     - read, write
     - 65535
     - Monitor samples a code in the fine Vref sweep
   * - 0x04
     - VREF_SETTLE
     - read, write
     - 16
     - [7:0] core cycles after a Vref code change before counting
   * - 0x05
     - ZQ_DWELL
     - read, write
     - 32
     - [7:0] core cycles at each ZQ code before the comparator is read
   * - 0x06
     - DQS_WINDOW
     - read, write
     - 64
     - Words checked at each strobe delay code
   * - 0x07
     - IDLE_SETTLE
     - read, write
     - 200
     - Core cycles from idle exit or a rate change to the restart of the capture
   * - 0x08
     - ZQ_CODES
     - read
     - 0x0810
     - [4:0] pull-down code, [11:8] termination trim
   * - 0x09
     - TIMEOUT
     - read, write
     - 0xFFFF
     - Core cycles a training step may take, in units of 256; 0 turns the limit off
   * - 0x0A
     - DQS_SETTLE
     - read, write
     - 8
     - [7:0] words after the capture restarts at a strobe code before checking
   * - 0x0B
     - PU_CODE
     - read
     - 0x0010
     - [4:0] pull-up code
   * - 0x10 + i
     - VREF_i
     - read
     - 0x0040
     - [6:0] Vref code, [9:8] termination, [12] no two valid peaks
   * - 0x18 + i
     - DQS_i
     - read
     - 0x0000
     - Strobe training of slice i, table in section 4
   * - 0x20 + i
     - ERRORS_i
     - read
     - 0x0000
     - Error count of the mission checker, held at 0xFFFF above 65535
   * - 0x28 + i
     - LOCK_i
     - read
     - 0x0000
     - [0] mission checker locked
   * - 0x30 + i
     - PEAKS_i
     - read
     - 0x0000
     - [6:0] lower and [14:8] upper histogram peak code of the last sweep
   * - 0x38 + i
     - FOM_120_i
     - read
     - 0x0000
     - Figure of merit of the 120 ohm coarse sweep
   * - 0x40 + i
     - FOM_60_i
     - read
     - 0x0000
     - Figure of merit of the 60 ohm coarse sweep
   * - 0x48 + i
     - FOM_40_i
     - read
     - 0x0000
     - Figure of merit of the 40 ohm coarse sweep

The termination field of VREF_i is 0 for 120 ohm, 1 for 60 ohm and 2 for
40 ohm.

3. Control and status
=====================

CTRL holds the following bits.  start and check_clear act for one cycle and
read as 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Bit
     - Name
     - Function
   * - 0
     - start
     - Runs the whole training sequence: ZQ, Vref, strobe sweep, word offset,
       then mission.  Ignored while a training step is busy.
   * - 1
     - half_speed
     - Mission at 0.8 Gb/s.  The change is made with the capture stopped, and
       the half_speed output follows.
   * - 2
     - idle
     - Enters idle in mission and leaves it when cleared
   * - 3
     - tx_enable
     - Driver enable (oe) in mission
   * - 4
     - dither_en
     - Dither output while the ring oscillator runs
   * - 5
     - check_clear
     - Clears the lock and the error counts of every checker

STATUS holds the following bits.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Bit
     - Name
     - Meaning
   * - 0
     - busy
     - A training step runs
   * - 1
     - done
     - Training ended well and the slices are in mission or idle
   * - 2
     - zq_timeout
     - The pull-down or the pull-up search found no change of its
       comparator, or the ZQ step timed out
   * - 3
     - vref_timeout
     - A slice found no two valid histogram peaks, or the Vref step timed out
   * - 4
     - dqs_no_window
     - A slice passed no strobe delay code
   * - 5
     - idle
     - In idle
   * - 6
     - data_valid
     - rx_word and rx_valid carry mission data
   * - 7
     - dqs_timeout
     - The strobe sweep or a word offset search timed out
   * - 10:8
     - step
     - 0 stopped or failed, 1 ZQ, 2 Vref, 3 strobe sweep, 4 word offset
       (also at a change to half speed), 5 mission, 6 idle
   * - 11
     - half_speed
     - The half_speed output

The DRAM must send PRBS7 in the strobe sweep and in mission, and the training
word 0x1357, bit 0 first, in every word it launches while train_pattern is high
(section 7).  The 16 rotations of the training word are distinct.

4. Strobe training
==================

DQS_i holds the result of the strobe training of slice i in the following
fields.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - Bits
     - Name
     - Meaning
   * - 7:0
     - dqs_code
     - Strobe delay code, the shortest code at the phase of the window centre
   * - 11:8
     - offset
     - Bit of the DRAM word that leads the first word after a restart, for
       the rate in use
   * - 12
     - no_window
     - No code passed
   * - 13
     - odd_first
     - The odd slicer holds the first bit of a word
   * - 14
     - word_delay
     - The slice waits one word to line up with the others
   * - 15
     - offset_timeout
     - The training word was not found before the step timed out

The sweep checks every code from 0 to 255.  A run of passing codes ends after
more than two failing codes, because codes at a window edge pass and fail by
chance, and a run cut by neither end of the range that is shorter than four
codes is ignored.  The code is then chosen by the following rules, where the
half width of a run is half the difference of its last and first code,
rounded down.

1. When a run starts at code 0 and the first run cut by neither end has a
   half width h, the code is h below the last code of the run at code 0,
   unless that is below code 0.
2. Otherwise the code is the first code of the first run cut by neither end
   plus its half width.
3. When every run is cut by an end of the range, the code is the centre of
   the widest run, rounded down.
4. When no code passes, no_window is set and the code is 0.

The capture restarts on a core clock edge that ends a word tick, every second
cycle, which is the edge on which a half-speed word moves.  The first bit of a
word is the one decided on the fourth strobe edge after that core clock edge,
counting both polarities.  The boundary is therefore a fixed time
after the core clock and does not depend on strobe edges lost or added while
the capture was stopped.

At a change to half speed the latency of every word is kept and grows by
three core cycles.  With k the whole bits a strobe lands late, the strobe
delay shows in the full-speed offset only as k mod 2, which equals offset[0]
xor odd_first.  The start of a word, counted back from the first bit after a
restart, is the offset at full speed, 16 higher in a slice that waits a word,
and at half speed it is 2 + ((full-speed start - (k mod 2)) >> 1), from 2 to
17.  The offset field at half speed holds this start modulo 16, and word_delay
is set when the start lies a word back.  Which of the two core cycles a
half-speed word begins on depends on the read latency of the DRAM at the new
rate, so the logic measures it.  It restarts the capture on a word tick with
train_pattern high and finds the training word, and when its start differs by
8 bits from the rule, the capture restarts one core cycle after the word tick
for as long as half speed lasts.  The half order odd_first at half speed is
measured at each restart, because full speed does not show it.

5. ZQ calibration
=================

The ZQ step runs three searches in turn, each over the codes from 0 up with
ZQ_DWELL core cycles at every code before the comparator is read.  The
pull-down search steps pd_code against the zq pin's resistor, once with the
comparator inputs straight and once swapped (zq_swap high), and takes the
floor of the mean of the two first codes at which the leg beats the
resistor, which cancels the comparator's offset.  The termination trim then
steps odt_trim from 0 until trim_cmp is high, at the new pull-down code.
Last, the pull-up search steps pu_code against pull-down replicas at that
code on its own comparator (pu_cmp), straight and swapped as for the
pull-down, and sets pu_code the same way.  zq_swap swaps the inputs of the
comparator being searched.  A search in which the comparator never changes
over its 32 codes, straight or swapped, sets zq_timeout, and training stops.

pd_code and pu_code go to the predriver of every slice, and odt_trim to the
terminations.  Idle and rate changes keep all three codes, as they keep the
Vref and strobe codes.  The codes hold the driver within the specification at
the temperature and supply at which they were found.  Nothing tracks them
afterwards, so the training sequence (CTRL start) is run again after the
temperature or the supply has moved.

6. Idle and rate change
=======================

Idle first stops the capture and the transmit path in every slice, then turns
off the receiver, strobe path and termination (odt_en_b all ones) and keeps
every code.  On exit the analog parts are turned on, the logic
waits IDLE_SETTLE core cycles, restarts the capture at a word tick and sets
data_valid six words later, after clearing the checkers.  A rate change stops
and restarts the same way, with the half_speed output changed while stopped.
A change to half speed also searches the training word at the new rate
(section 4) before the last restart.  The driver is released (oe low) in
training, in idle and whenever tx_enable is clear.

The strobe path (strobe_en) stays off through ZQ and the Vref sweeps, which
need only the receiver, termination and ring oscillator.  It is turned on at
the strobe sweep, which starts IDLE_SETTLE core cycles later.

The ring oscillator (ring_en) runs only while the histogram sweeps of the
Vref step count, coarse and fine, and follows them one core cycle late.  Its
slicer kicks the amplifier outputs that the data slicers share, so it is off
in reset, in ZQ, in the strobe sweep and the word offset search, in mission,
in idle and at half speed.  The dither output runs with it.

7. Ports to the DRAM side
=========================

Two outputs of the top tell the DRAM side how to answer.  They are listed
below and change on the rising edge of clk.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Function
   * - train_pattern
     - High while the word offset is searched, in training and at a change
       to half speed.  The DRAM sends the training word in every word it
       launches while it is high, as it would on read-training commands.
   * - word_tick
     - Toggles every core cycle.  At half speed the transmit path takes a
       word on each edge that ends a cycle with word_tick high.  The DRAM
       may start its half-speed words on those edges or a cycle later.
