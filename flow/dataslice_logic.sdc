# ---------------------------------------------------------------------------
# dataslice_logic.sdc: clocks, crossings and ports of the logic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- numbers

set core_period    10.00  ;# 100 MHz core clock
set strobe_period   1.25  ;# 800 MHz strobe and transmit clocks
set entry_bound     5.00  ;# a FIFO entry is read at least 15 ns after its last write
set crossing_bound  2.50  ;# into a synchronizer: two strobe periods, see below
set port_delay      2.00  ;# a fifth of the core period outside
set slicer_delay    0.30  ;# slicer decision after its strobe edge
# ser2's latches: set-up before the edge that closes them, 0.177 ns at slow
# in the ser2 block bench (93 and 126 ps at fast and typical), with 0.07 ns
# for the skew of its clock pair; their hold, -0.118 to -0.089 ns in the
# same runs, is not taken as credit
set serial_setup    0.25
set serial_hold     0.00

# ---------------------------------------------------------------- clocks

create_clock -name clk    -period $core_period   [get_ports clk]
create_clock -name tx_clk -period $strobe_period [get_ports tx_clk]
for {set slice 0} {$slice < 8} {incr slice} {
  create_clock -name sclk\[$slice\] -period $strobe_period [get_ports sclk\[$slice\]]
}

# Every clock is propagated, because the word clocks are divided by a
# register.  With no tree yet, a port clock has no latency and a word clock
# has its divider's own clock-to-output.
set_propagated_clock [all_clocks]

# A clock and the word clocks divided from it form one family.
array set clock_family {}
foreach clock [all_clocks] {
  set clock_family([get_name $clock]) [get_name $clock]
}

# ---------------------------------------------------------------- lookup

# Every look-up below stops the run with an error when it finds nothing: a
# net renamed or folded away by synthesis would otherwise leave its clock,
# bound or exception on nothing, and its flops untimed (design review,
# finding V2).

# OpenSTA matches a flattened name with its hierarchy brackets escaped and
# the bit index of the last bus kept, for example slices\[0\].pointer[3].
proc sta_net_pattern {name} {
  set bit ""
  regexp {^(.*)(\[[0-9]+\])$} $name -> name bit
  return "[string map {[ \\[ ] \\]} $name]$bit"
}

# output pin of the register driving a flattened net
proc register_output_pin {net_name} {
  set net [get_nets -quiet [sta_net_pattern $net_name]]
  if {[llength $net] != 1} {
    error "net $net_name is not in the netlist"
  }
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
    set register [get_cells -of_objects $pin]
    if {[llength [get_pins -quiet -of_objects $register -filter "is_register_clock == 1"]] > 0} {
      return $pin
    }
  }
  error "net $net_name is not driven by a register"
}

# ---------------------------------------------------------------- crossings

# Asynchronous paths are bounded, not cut, because the FIFOs cross on the
# read schedule alone.  A bound is a data path delay without clock latency.
# Between a clock and its own word clocks the normal checks stay.  A path into
# a synchronizer may take two strobe periods: the run flag then moves the
# capture's first edge by at most one strobe period, inside the read
# schedule's margin of 1.5 words, and a Johnson pointer steps once a word, so
# its bits are never two steps apart.
set entry_bounds {}

proc bound_crossings {} {
  global clock_family crossing_bound entry_bound entry_bounds

  foreach family [lsort -unique [lmap {clock master} [array get clock_family] {set master}]] {
    set own    {}
    set others {}
    foreach {clock master} [array get clock_family] {
      if {$master eq $family} {
        lappend own $clock
      } else {
        lappend others $clock
      }
    }
    if {[llength $others] == 0} {
      continue
    }
    set_max_delay -ignore_clock_latency $crossing_bound \
        -from [get_clocks $own] -to [get_clocks $others]
    set_false_path -hold -from [get_clocks $own] -to [get_clocks $others]
  }

  foreach {registers family} $entry_bounds {
    set targets {}
    foreach {clock master} [array get clock_family] {
      if {$master eq $family} {
        lappend targets $clock
      }
    }
    set_max_delay -ignore_clock_latency $entry_bound \
        -from $registers -to [get_clocks $targets]
  }
}

# FIFO entries read by the family of read_clock, found by net pattern
proc bound_entries {pattern read_clock} {
  global clock_family entry_bounds

  set registers {}
  foreach net [get_nets -quiet $pattern] {
    lappend registers [get_cells -of_objects [register_output_pin [get_full_name $net]]]
  }
  if {[llength $registers] == 0} {
    error "no FIFO entry matches $pattern"
  }
  lappend entry_bounds $registers $clock_family($read_clock)
  bound_crossings
}

# ---------------------------------------------------------------- word clocks

# name of the clock created on a port
proc port_clock {port_name} {
  foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
      if {[get_full_name $source] eq $port_name} {
        return [get_name $clock]
      }
    }
  }
  error "no clock on port $port_name"
}

# A word clock is bit 3 of a Johnson counter, divided by 8 from the clock at
# master_port, through one clock inverter: the clock goes on the inverter's
# output, never on the divider register's own.  A counter on the falling edge
# moves on the master's falling edges (second, tenth and eighteenth).
proc create_word_clock {name net_name master_port edge} {
  global clock_family

  set net [get_nets -quiet [sta_net_pattern $net_name]]
  if {[llength $net] != 1} {
    error "net $net_name is not in the netlist, word clock $name not created"
  }
  set root [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $root] != 1} {
    error "net $net_name has no single driver, word clock $name not created"
  }
  set gate    [get_cells -of_objects $root]
  set library [get_lib_cells -of_objects $gate]
  set input   [get_pins -of_objects $gate -filter "direction == input"]
  set divider [get_pins -quiet -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  if {![get_property $library is_inverter] || [llength $divider] != 1 ||
      [llength [get_pins -quiet -of_objects [get_cells -of_objects $divider] \
                    -filter "is_register_clock == 1"]] == 0} {
    error "net $net_name is not a register through one inverter, word clock $name not created"
  }
  set master [port_clock $master_port]

  switch -- $edge {
    rise    { create_generated_clock -name $name -source [get_ports $master_port] \
                  -master_clock [get_clocks $master] -divide_by 8 $root }
    fall    { create_generated_clock -name $name -source [get_ports $master_port] \
                  -master_clock [get_clocks $master] -edges {2 10 18} $root }
    default { error "word clock $name: edge must be rise or fall, not $edge" }
  }
  set_propagated_clock [get_clocks $name]

  set clock_family($name) $clock_family($master)
  bound_crossings
}

bound_crossings
bound_entries {slices*.receive.*_entries*} clk
bound_entries {transmit.entries*}         tx_clk

# Each half of each slice has a word clock from its control edge (rising for
# the even half, whose bits are taken on the falling edge), and each transmit
# lane one from the transmit clock.
for {set slice 0} {$slice < 8} {incr slice} {
  create_word_clock even_word\[$slice\] slices\[$slice\].receive.even_half.word_clock sclk\[$slice\] rise
  create_word_clock odd_word\[$slice\]  slices\[$slice\].receive.odd_half.word_clock  sclk\[$slice\] fall
  create_word_clock lane_word\[$slice\] transmit.lanes\[$slice\].word_clock          tx_clk        rise
}

# A transmit word register is read from four transmit periods after its load
# on, and last read the period before its next load.
set lane_words [get_clocks lane_word*]
if {[llength $lane_words] != 8} {
  error "[llength $lane_words] transmit word clocks, 8 expected"
}
set_multicycle_path 4 -setup -end -from $lane_words -to [get_clocks tx_clk]
set_multicycle_path 3 -hold  -end -from $lane_words -to [get_clocks tx_clk]

# The word clocks stand still while their resets change: a receive counter is
# held at phase 0 until run, long after the strobe reset is released, and a
# transmit lane's until go, two words after the run reset is released.
set word_clocks [get_clocks {even_word* odd_word* lane_word*}]
if {[llength $word_clocks] != 24} {
  error "[llength $word_clocks] word clocks, 24 expected"
}
set word_resets {}
foreach pin [get_pins -of_objects [all_registers -clock $word_clocks] -filter "direction == input"] {
  if {[get_property $pin lib_pin_name] in {RESET_B SET_B}} {
    lappend word_resets $pin
  }
}
if {[llength $word_resets] == 0} {
  error "no reset pin on the word clocks' registers"
}
set_false_path -to $word_resets

# The transmit output flops and the odd outputs' latches release their run
# reset while what feeds them is 0: the word registers carry the same reset,
# and the counters hold at phase 0 until go, two words after the release, so
# the serializers pass zeros.  A release one period later changes nothing, so
# recovery and removal into them are checked one period later.  (The latches
# also show 0 whether their reset is released before or after they open.)
set output_resets [get_pins -of_objects [get_cells -hierarchical {*.even_bit_reg *.odd_bit_reg
                                                                  *odd_retime.latch}] \
                       -filter "lib_pin_name == RESET_B"]
if {[llength $output_resets] != 24} {
  error "[llength $output_resets] transmit output resets, 24 expected"
}
set_multicycle_path 2 -setup -to $output_resets
set_multicycle_path 1 -hold  -to $output_resets

# ---------------------------------------------------------------- order probe

# The order probe is used at half speed only, where the strobe period is
# 2.5 ns: its flops have two strobe periods, and the odd half's run flag,
# taken on the rising edge, half of that.
set half_speed_period [expr {2 * $strobe_period}]

# the register behind the first of names that is a net of the netlist
proc register_of {names} {
  foreach name $names {
    if {[llength [get_nets -quiet [sta_net_pattern $name]]] == 1} {
      return [get_cells -of_objects [register_output_pin $name]]
    }
  }
  error "none of $names is a net of the netlist"
}

for {set slice 0} {$slice < 8} {incr slice} {
  set probe {}
  foreach flop {alone alone_delayed running_delayed rise even_first} {
    lappend probe [register_of [list slices\[$slice\].receive.$flop]]
  }
  set_multicycle_path 2 -setup -to $probe
  set_multicycle_path 1 -hold  -to $probe
  set running [register_of [list slices\[$slice\].receive.odd_running \
                                 slices\[$slice\].receive.odd_half.running]]
  set alone   [register_of [list slices\[$slice\].receive.alone]]
  set_max_delay [expr {$half_speed_period / 2}] -from $running -to $alone
}

# ---------------------------------------------------------------- derating

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ---------------------------------------------------------------- ports

# core ports, every input and output not named here
set other_ports {clk tx_clk tx_clk_out sclk rst_n rx_even rx_odd tx_even tx_odd}

proc core_ports {ports} {
  global other_ports
  set core {}
  foreach port $ports {
    regsub {\[[0-9]+\]$} [get_name $port] {} bus
    if {$bus ni $other_ports} {
      lappend core $port
    }
  }
  return $core
}

set_input_delay  $port_delay -clock clk [core_ports [all_inputs]]
set_output_delay $port_delay -clock clk [core_ports [all_outputs]]

# The even slicer decides on the rising strobe edge and is taken on the
# falling one, the odd slicer the other way round.
for {set slice 0} {$slice < 8} {incr slice} {
  set_input_delay $slicer_delay -clock sclk\[$slice\]             [get_ports rx_even\[$slice\]]
  set_input_delay $slicer_delay -clock sclk\[$slice\] -clock_fall [get_ports rx_odd\[$slice\]]
}

# ser2 takes its clock from the port tx_clk_out, which a clock gate in the
# logic drives from a leaf of the transmit clock's tree (design review,
# finding V7): the clock there is a clock of its own, and the outputs are
# timed against it, so that the tree's delay counts on both sides.  ser2's
# even latch closes on its clock's rising edge and its odd latch on the
# falling edge; the odd output leaves its latch half a period after the even
# one, so each has a whole period around the edge that takes it.
create_generated_clock -name tx_clk_out -source [get_ports tx_clk] -divide_by 1 [get_ports tx_clk_out]
set_propagated_clock [get_clocks tx_clk_out]
set clock_family(tx_clk_out) tx_clk
set_output_delay -max $serial_setup -clock tx_clk_out             [get_ports {tx_even[*]}]
set_output_delay -min -$serial_hold -clock tx_clk_out             [get_ports {tx_even[*]}]
set_output_delay -max $serial_setup -clock tx_clk_out -clock_fall [get_ports {tx_odd[*]}]
set_output_delay -min -$serial_hold -clock tx_clk_out -clock_fall [get_ports {tx_odd[*]}]

# The reset is synchronized in every domain before use.
set_false_path -from [get_ports rst_n]
