# ---------------------------------------------------------------------------
# strongarm.tcl: StrongARM slicer drawn with the kit's devices
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- helpers

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# The generators draw at the origin, so every device becomes its own cell
# and is placed with its gate centre at (x, y).  A generator centres the
# bounding box, which moves the gate off the origin when the gate contacts
# are on one side only, so that offset is taken back here.  PMOS gate
# contacts sit 5 nm further out than the kit's default to keep the offset
# on the 5 nm grid, and the n-well is drawn once for the cell, because each
# PMOS would otherwise grow its own well over the facing NMOS row.
proc device {name kind x y params} {
    set params [dict merge {guard 0 viagate 0 min_allc 0 topc 1 botc 1} $params]
    set offset 0.155
    if {[string match pfet* $kind]} {
        set params [dict merge $params {gate_to_polycont 0.325 dev_sub_type {}}]
        set offset 0.18
    }
    if {![dict get $params topc]} {set y [expr {$y - $offset}]}
    if {![dict get $params botc]} {set y [expr {$y + $offset}]}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc mcon {x y} {
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# horizontal and vertical wires with square ends
proc wire {layer x0 y0 x1 y1 {width 0.14}} {
    set h [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# extend a source or drain column (m1, 0.23 um wide) to y1
proc column {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# poly and li bar across gate contacts in one pad row
proc gatebar {x0 x1 y {li_x1 ""}} {
    if {$li_x1 eq ""} {set li_x1 $x1}
    rect poly    $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
    rect locali  $x0 [expr {$y - 0.085}] $li_x1 [expr {$y + 0.085}]
}

proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.085}] [expr {$x1 - 0.12}] [expr {$y1 - 0.085}]
    rect locali $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.085}] [expr {$x1 - 0.12}] [expr {$y1 - 0.085}]
    rect metal1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

load strongarm
drc off

# ---------------------------------------------------------------- rails

# pad rows of the gate contacts
set tail_pads   0.86
set low_pads    7.14
set high_pads   8.2
set latch_pads  14.355
set clock_pads  17.005
set logic_pads  21.4

tap psd psc -6.00  0.10 6.00  0.44
tap nsd nsc -5.30 17.42 5.30 17.76
tap psd psc -6.00 25.00 6.00 25.34
rect metal1 -5.46 17.37 5.46 17.81
rect nwell -5.7 14.45 5.7 21.3

# ---------------------------------------------------------------- placement

# The input pair is a cross-coupled quad of two-finger units, inn then inp
# in the lower row and inp then inn in the upper one, each row between two
# dummies, so it is both common-centroid and a mirror image under p <-> n.
device Mtail            nfet_01v8     0                    2.26   {w 2.25 l 0.15 nf 4  topc 0}
device Mpair_low        nfet_01v8     0                    5.365  {w 3    l 0.25 nf 6  botc 0 viadrn 80}
device Mpair_high       nfet_01v8     0                    9.975  {w 3    l 0.25 nf 6  topc 0 viasrc +90}

# The latch devices carry m1 only where a node leaves them, and the latch
# pair and node precharge contact part of each diffusion, trading a little
# source and drain resistance for less capacitance on the latch nodes.  The
# generator puts a one-finger drain on its west side, so the precharge
# swaps its via coverage between the sides.
foreach s {-1 1} side {set reset} p {p n} q {n p} precharge {
    {viasrc +30 viadrn -30} {viadrn +30 viasrc -30}
} {
    device Mlatch_n$p       nfet_01v8_lvt [expr {$s * 1.3}]    13.08  {w 2    l 0.15 nf 2  botc 0 viasrc -35 viadrn +15 diffcov 70}
    device Minv_${side}_n   nfet_01v8     [expr {$s * 3.6125}] 13.87  {w 0.42 l 0.15 nf 1  botc 0}

    device Mlatch_p$p       pfet_01v8     [expr {$s * 1.3}]    15.43  {w 1.5  l 0.15 nf 2  topc 0 viasrc +20 viadrn -25 diffcov 70}
    device Mreset_s$p       pfet_01v8     [expr {$s * 2.575}]  15.68  [list w 2 l 0.15 nf 1 botc 0 diffcov 50 {*}$precharge]
    device Minv_${side}_p   pfet_01v8     [expr {$s * 3.85}]   15.305 {w 1.25 l 0.15 nf 2  topc 0 viasrc +40 viadrn -40}
    device Mreset_d$p       pfet_01v8     [expr {$s * 5.12}]   15.68  {w 2    l 0.15 nf 1  botc 0}

    device Mnand_p${p}_hold pfet_01v8     [expr {$s * 2.0}]    20.8   {w 0.5  l 0.15 nf 1  botc 0}
    device Mnand_p${p}_$side pfet_01v8    [expr {$s * 3.3375}] 19.55  {w 3    l 0.15 nf 2  botc 0}
    device Mbuf_${side}_p   pfet_01v8     [expr {$s * 4.65}]   20.8   {w 0.5  l 0.15 nf 1  botc 0}

    # each output pull-down sits on the side of its gate
    device Mpull_out$q      nfet_01v8_lvt [expr {$s * 0.7}]    22.45  {w 1.5  l 0.15 nf 1  topc 0}
    device Mnand_n${p}_hold nfet_01v8_lvt [expr {$s * 2.0}]    22.7   {w 2    l 0.15 nf 1  topc 0}
    device Mnand_n${p}_$side nfet_01v8_lvt [expr {$s * 3.1}]   22.45  {w 1.5  l 0.15 nf 1  topc 0}
    device Mbuf_${side}_n   nfet_01v8     [expr {$s * 4.65}]   23.2   {w 3    l 0.15 nf 1  topc 0}
}

# ---------------------------------------------------------------- vss and vdd

# m3 spine joining both vss rails
wire metal3 0 0.27 0 25.17 0.38
foreach y {0.27 25.17} {via1 0 $y; via2 0 $y}

foreach x {-0.95 0 0.95} {column $x 0.49 1.135}

foreach s {-1 1} {
    # first inverter source, down the cell edge
    column [expr {$s * 3.3925}] 12.2 13.66
    rect metal1 [expr {$s * 5.95}] 12.2 [expr {$s * 3.2775}] 12.5
    rect metal1 [expr {$s * 5.95}] 0.05 [expr {$s * 5.65}] 12.5

    # core PMOS up to the vdd rail
    foreach {x y} {0.825 16.18 1.775 16.18 2.795 16.68 3.375 15.93 4.325 15.93 5.34 16.68} {
        column [expr {$s * $x}] [expr {$y - 0.18}] 17.37
    }

    # logic PMOS down to the vdd rail
    foreach {x y} {2.22 20.55 2.8625 18.05 3.8125 18.05 4.43 20.55} {
        column [expr {$s * $x}] 17.81 $y
    }

    # logic NMOS up to the vss rail
    foreach {x y} {0.48 23.2 3.32 23.2 4.43 24.7} {
        column [expr {$s * $x}] $y 24.95
    }
}

# ---------------------------------------------------------------- clk

gatebar -0.8775 0.8775 $tail_pads
wire metal2 -5.8 0.815 5.8 0.815
foreach s {-1 1} {
    mcon [expr {$s * 0.475}] $tail_pads
    via1 [expr {$s * 0.475}] 0.815
    wire metal2 [expr {$s * 5.8}] 0.815 [expr {$s * 5.8}] $clock_pads

    # precharge gates share one li bar
    rect locali [expr {$s * 5.89}] [expr {$clock_pads - 0.085}] [expr {$s * 2.41}] [expr {$clock_pads + 0.085}]
    mcon [expr {$s * 5.8}] $clock_pads
    via1 [expr {$s * 5.8}] $clock_pads
}

# ---------------------------------------------------------------- tail

rect metal1 -1.735 3.565 1.735 3.835
foreach s {-1 1} {
    column [expr {$s * 0.475}] 3.385 3.565
    foreach x {1.08 1.62} {column [expr {$s * $x}] 3.835 3.865}

    # outer dummy columns run the height of both rows
    column [expr {$s * 1.62}] 3.865 8.475

    # lower dummy gate, tied to its outer column
    mcon [expr {$s * 1.35}] $low_pads
    rect metal1 [expr {$s * 1.205}] [expr {$low_pads - 0.115}] [expr {$s * 1.735}] [expr {$low_pads + 0.115}]

    # upper dummy gate and sources, joined below the upper row
    mcon [expr {$s * 1.35}] $high_pads
    rect metal1 [expr {$s * 1.205}] [expr {$high_pads - 0.115}] [expr {$s * 1.735}] 8.475
    rect metal1 [expr {$s * 0.965}] 8.115 [expr {$s * 1.735}] 8.475
    column [expr {$s * 1.08}] 8.475 8.6
}

# upper centre source, straight down through the gap
column 0 3.835 3.865
column 0 6.865 8.6

# ---------------------------------------------------------------- inp and inn

# Each gate net leaves its lower bar on an m1 column, crosses the axis on
# li and climbs to its upper bar on a second column.  The two li crossings
# are mirror images one track apart, and every column spans both tracks,
# so the two nets carry the same metal.
set inner      0.4
set outer      0.83
set cross_inn  7.5
set cross_inp  7.84
foreach s {-1 1} {
    gatebar [expr {$s * 0.975}] [expr {$s * 0.105}] $low_pads
    gatebar [expr {$s * 0.975}] [expr {$s * 0.105}] $high_pads

    # outer column from the lower bar, inner column to the upper bar
    mcon [expr {$s * $outer}] $low_pads
    rect metal1 [expr {$s * ($outer - 0.145)}] [expr {$low_pads - 0.115}] [expr {$s * ($outer + 0.145)}] [expr {$cross_inp + 0.115}]
    mcon [expr {$s * $inner}] $high_pads
    rect metal1 [expr {$s * ($inner - 0.145)}] [expr {$cross_inn - 0.115}] [expr {$s * ($inner + 0.145)}] [expr {$high_pads + 0.115}]
}

# inp from the lower right bar to the upper left one, inn mirrored
foreach s {1 -1} y [list $cross_inp $cross_inn] {
    rect locali [expr {$s * ($outer + 0.165)}] [expr {$y - 0.085}] [expr {-$s * ($inner + 0.165)}] [expr {$y + 0.085}]
    mcon [expr {$s * $outer}] $y
    mcon [expr {-$s * $inner}] $y
}

# ---------------------------------------------------------------- drain_p and drain_n

# The lower row's drains cross the axis over the middle of that row, where
# the metal below runs the full height, on two mirrored m2 tracks, then
# climb over the tail columns to the latch source straps.
foreach s {-1 1} track {5.565 5.165} {
    via1 [expr {-$s * 0.54}] $track
    wire metal2 [expr {-$s * 0.54}] $track [expr {$s * 1.08}] $track
    wire metal2 [expr {$s * 1.08}] 5.165 [expr {$s * 1.08}] 11.76
    via1 [expr {$s * 1.08}] 11.76

    # latch source strap, fed straight from the upper pair drain below
    rect metal1 [expr {$s * 1.89}] 11.62 [expr {$s * 0.425}] 11.92
    foreach x {0.825 1.775} {column [expr {$s * $x}] 11.62 12.3}
    column [expr {$s * 0.54}] 11.475 11.62

    # out to the drain precharge
    wire metal2 [expr {$s * 1.08}] 11.76 [expr {$s * 4.9}] 11.76
    wire metal2 [expr {$s * 4.9}] 11.76 [expr {$s * 4.9}] 15.68
    via1 [expr {$s * 4.9}] 15.68
}

# ---------------------------------------------------------------- set_b and reset_b

foreach s {-1 1} track {13.85 13.45} {
    # drains of the latch pair and of the node precharge
    column [expr {$s * 1.3}] 13.9 14.9
    rect metal1 [expr {$s * 3.43}] 14.285 [expr {$s * 1.185}] 14.425
    column [expr {$s * 2.355}] 14.24 14.9

    # first inverter gate
    gatebar [expr {$s * 4.2525}] [expr {$s * 3.4475}] $latch_pads [expr {$s * 3.285}]
    mcon [expr {$s * 3.43}] $latch_pads

    # Crossing to the far latch gates, over the top of the latch NMOS,
    # where both tracks see the same metal.
    via1 [expr {$s * 1.3}] $track
    wire metal2 [expr {$s * 1.3}] $track [expr {-$s * 0.35}] $track
    via1 [expr {-$s * 0.35}] $track

    # Own latch gates, reached from the far side.  Both drops run down to
    # the lower track, so the two latch nodes carry the same m1.
    gatebar [expr {$s * 1.7025}] [expr {$s * 0.8975}] $latch_pads [expr {$s * 0.265}]
    mcon [expr {$s * 0.35}] $latch_pads
    column [expr {$s * 0.35}] 13.27 $latch_pads
}

# ---------------------------------------------------------------- set and reset

# With each pull-down on the side of its gate, set and reset stay on their
# own sides.
set track_set  19.9
foreach s {-1 1} {
    # inverter drains joined through the row gap
    rect metal1 [expr {$s * 3.965}] 14.08 [expr {$s * 3.7175}] 14.85

    # up past the vdd rail, then aside of the NAND's vdd column
    via1 [expr {$s * 3.85}] 15.3
    wire metal2 [expr {$s * 3.85}] 15.3 [expr {$s * 3.85}] 17.95
    wire metal2 [expr {$s * 3.85}] 17.95 [expr {$s * 4.1}] 17.95
    wire metal2 [expr {$s * 4.1}] 17.95 [expr {$s * 4.1}] $track_set
    wire metal2 [expr {$s * 5.32}] $track_set [expr {$s * 0.45}] $track_set

    # buffer gates
    wire metal2 [expr {$s * 5.32}] $track_set [expr {$s * 5.32}] $logic_pads
    via1 [expr {$s * 5.32}] $logic_pads
    mcon [expr {$s * 5.32}] $logic_pads
    rect poly [expr {$s * 4.485}] 21.205 [expr {$s * 4.815}] 21.59
    rect locali [expr {$s * 5.4}] 21.285 [expr {$s * 4.485}] 21.51

    # pull-down gate
    via1 [expr {$s * 0.45}] $track_set
    column [expr {$s * 0.45}] $track_set $logic_pads
    mcon [expr {$s * 0.45}] $logic_pads
    rect locali [expr {$s * 0.285}] 21.285 [expr {$s * 0.865}] 21.51
}

# ---------------------------------------------------------------- set_buf_b and reset_buf_b

foreach s {-1 1} {
    column [expr {$s * 4.87}] 20.55 21.7
    rect metal1 [expr {$s * 4.985}] 21.285 [expr {$s * 3.455}] 21.515
    mcon [expr {$s * 3.6}] $logic_pads
    rect poly [expr {$s * 3.74}] 21.205 [expr {$s * 2.935}] 21.59
    rect locali [expr {$s * 3.74}] 21.285 [expr {$s * 2.935}] 21.51
}

# ---------------------------------------------------------------- outp and outn

# The outputs cross the axis over the logic NMOS row, from the hold NMOS
# drain to the far pull-down drain, on two mirrored tracks.
foreach s {-1 1} track {22.65 22.25} {
    # NAND drains, joined above the set and reset track
    via1 [expr {$s * 3.3375}] 20.3
    via1 [expr {$s * 1.78}] 20.3
    wire metal2 [expr {$s * 3.3375}] 20.3 [expr {$s * 1.78}] 20.3
    column [expr {$s * 1.78}] 20.12 21.7

    # crossing to the far pull-down
    via1 [expr {$s * 1.78}] $track
    wire metal2 [expr {$s * 1.78}] $track [expr {-$s * 0.92}] $track
    via1 [expr {-$s * 0.92}] $track

    # own hold gates and the pull-down that the far side drives
    rect poly [expr {$s * 2.165}] 21.205 [expr {$s * 1.835}] 21.59
    rect locali [expr {$s * 2.165}] 21.285 [expr {$s * 1.165}] 21.51
    mcon [expr {$s * 1.25}] $logic_pads
    rect metal1 [expr {$s * 1.395}] 21.285 [expr {$s * 0.805}] 21.515
    column [expr {$s * 0.92}] 21.4 21.7

    # series stack node
    rect metal1 [expr {$s * 2.995}] 23.5 [expr {$s * 2.105}] 23.8
    column [expr {$s * 2.88}] 23.2 23.5
}

# ---------------------------------------------------------------- ports

set index 0
foreach {name layer x y} {
    inp         metal1  0.83   7.3
    inn         metal1 -0.83   7.3
    clk         metal2  0.0    0.815
    outp        metal1 -1.78   21.6
    outn        metal1  1.78   21.6
    vdd         metal1 -2.5    17.79
    vss         metal1 -2.5    0.47
    set_b       metal1 -2.0    14.355
    reset_b     metal1  2.0    14.355
    set         metal2 -3.85   16.5
    reset       metal2  3.85   16.5
    set_buf_b   metal1 -4.87   21.0
    reset_buf_b metal1  4.87   21.0
    drain_p     metal1 -1.2    11.77
    drain_n     metal1  1.2    11.77
    tail        metal1 -1.2    3.7
} {
    pin $name $layer $x $y [incr index]
}

# ---------------------------------------------------------------- output

gds write strongarm.gds
quit -noprompt
