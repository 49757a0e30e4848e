# ---------------------------------------------------------------------------
# rx_amp.tcl: receive amplifier drawn with the kit's devices
# ---------------------------------------------------------------------------

namespace path {::tcl::mathop ::tcl::mathfunc}

# ---------------------------------------------------------------- helpers

# The kit's generators draw at the origin whatever the box, so each device is
# drawn into a cell of its own and placed with its centre at (x, y).
proc device {name kind x y params} {
    set generator sky130::sky130_fd_pr__$kind
    cellname create $name
    pushstack $name
    ${generator}_draw [dict merge [${generator}_defaults] $params]
    popstack
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

proc via1 {x y} {
    rect m1   [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    rect m2   [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}

proc via2 {x y} {
    rect m2   [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    rect m3   [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}

proc pin {name layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    label $name c $layer
    port make
}

# Contact k and gate j of the tail row (36 fingers) and the pair row (20)
proc tail_contact {k} { expr {$::tail_x + ($k - 18)   * 0.59} }
proc tail_gate    {j} { expr {$::tail_x + ($j - 17.5) * 0.59} }
proc pair_contact {k} { expr {$::pair_x + ($k - 10)   * 0.48} }
proc pair_gate    {j} { expr {$::pair_x + ($j - 9.5)  * 0.48} }

# ---------------------------------------------------------------- floorplan

# Every coordinate is on the 5 nm grid, so the box keeps internal units.
cellname rename (UNNAMED) rx_amp
snap internal

set tail_x  12.755 ;  set tail_y   4.715
set pair_x  12.755 ;  set pair_y  13.755
set load_x  22.23  ;  set load_y  19.085
set bias_x   0.825 ;  set bias_y  13.23
set edge_x  26.42  ;  set top_y   27.0

# ---------------------------------------------------------------- placement

# Tail row: dummy, XM3 (16), XMB (2), XM3 (16), dummy, all on 8 um fingers
device rx_amp_tail nfet_01v8 $tail_x $tail_y \
    {w 8 l 0.3 nf 36 guard 1 botc 0 viagb 100}

# Pair row: dummies (2), XM1 (4), XM2 (8), XM1 (4), dummies (2)
# The kit alternates gate contacts below L = 0.26 um; min_allc 0 turns that
# off, and the contacts of a unit are strapped together further down.  XM1
# is contacted at the top and XM2 at the bottom, so unlike gates never meet.
# Tail contacts carry metal 1 over their lower part only and drain contacts
# over their upper part only, to keep the outputs' coupling to tail low.
set lvt {w 7.25 l 0.17 guard 0 min_allc 0 viadrn +40 viasrc -40}
set top [+ $pair_y 0.155] ;  set bottom [- $pair_y 0.155]
device rx_amp_pair_dummy nfet_01v8_lvt [pair_contact 1]  $bottom \
    [dict merge $lvt {nf 2 topc 0 botc 1 viasrc +40}]
device rx_amp_pair_in    nfet_01v8_lvt [pair_contact 4]  $top \
    [dict merge $lvt {nf 4 topc 1 botc 0}]
device rx_amp_pair_ref   nfet_01v8_lvt [pair_contact 10] $bottom \
    [dict merge $lvt {nf 8 topc 0 botc 1}]
getcell rx_amp_pair_in    child 0 0 parent [pair_contact 16]um ${top}um
getcell rx_amp_pair_dummy child 0 0 parent [pair_contact 19]um ${bottom}um

# Pair ring, its bottom side shared with the tail row's top side
cellname create rx_amp_pair_ring
pushstack rx_amp_pair_ring
box values 0 0 0 0
sky130::guard_ring 10.74 8.82 [dict merge $sky130::ruleset \
    [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    {plus_diff_type psd plus_contact_type psc sub_type psub}]
popstack
box values ${pair_x}um ${pair_y}um ${pair_x}um ${pair_y}um
getcell rx_amp_pair_ring child 0 0

# Loads: dummy, XRL1, XRL2, dummy, the ring shared with the pair's side
device rx_amp_load res_high_po_1p41 $load_x $load_y {l 4.0 nx 4}

# Bias resistor on the west edge, the ring shared with the tail row
device rx_amp_bias res_high_po_0p35 $bias_x $bias_y {l 21.0}

# Enable column: XMD, XMI2, then XMI1 and XMS in one n-well
device rx_amp_xmd  nfet_01v8 2.355 10.475 {w 1   l 0.15 botc 0}
device rx_amp_xmi2 nfet_01v8 2.355 12.64  {w 0.5 l 0.15}
device rx_amp_xmi1 pfet_01v8 3.2   21.14  {w 1   l 0.15}
device rx_amp_xms  pfet_01v8 3.2   24.3   {w 2   l 0.15 viagt 100}

# ---------------------------------------------------------------- vss

# Tail sources and outer contacts down to the ring
for {set k 0} {$k <= 36} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == 36} {
        set x [tail_contact $k]
        rect m1 [- $x 0.115] 0.1 [+ $x 0.115] 0.6
    }
}

# Tail dummy gates to the ring top, their pads grown to the minimum area
foreach j {0 35} {
    set x [tail_gate $j]
    rect li [- $x 0.085] 8.85 [+ $x 0.085] 9.35
}
rect m1 [- [tail_gate 0] 0.445]  8.72 [+ [tail_gate 0] 0.145]  8.95
rect m1 [- [tail_gate 35] 0.145] 8.72 [+ [tail_gate 35] 0.445] 8.95

# Load dummies, both ends
foreach y [list [- $load_y 3.0] [+ $load_y 3.0]] {
    rect li [- $load_x 4.13] [- $y 0.2] [- $load_x 3.48] [+ $y 0.2]
    rect li [+ $load_x 3.48] [- $y 0.2] [+ $load_x 4.13] [+ $y 0.2]
}

# XMD and XMI2 sources
rect li 2.49 10.2  3.23 10.45
rect li 1.56 12.55 2.22 12.73

# ---------------------------------------------------------------- tail

set y 7.6
rect m2 [- [tail_contact 2] 0.16] [- $y 0.16] [+ [tail_contact 34] 0.16] [+ $y 0.16]
for {set k 2} {$k <= 34} {incr k 2} {
    if {$k != 18} { via1 [tail_contact $k] $y }
}

set y 11.0
rect m2 [- [pair_contact 0] 0.16] [- $y 0.16] [+ [pair_contact 20] 0.16] [+ $y 0.16]
foreach k {0 1 2 4 6 8 10 12 14 16 18 19 20} { via1 [pair_contact $k] $y }

foreach k {4 8 12 16} {
    set x [pair_contact $k]
    rect m2 [- $x 0.16] 7.44 [+ $x 0.16] 11.16
}

# Pair dummy gates to their middle contact
foreach {j k} {0 1 18 19} {
    set x1 [pair_gate $j] ;  set x2 [pair_gate [+ $j 1]] ;  set x [pair_contact $k]
    rect poly [- $x1 0.165] 9.69 [+ $x2 0.165] 10.02
    rect li   [- $x1 0.165] 9.77 [+ $x2 0.165] 9.94
    rect m1   [- $x1 0.145] 9.74 [+ $x2 0.145] 9.97
    rect m1   [- $x 0.115]  9.9  [+ $x 0.115]  10.3
}

# ---------------------------------------------------------------- bias

# Gate strap over XM3 and XMB, XMB drain up into it
rect m1 [- [tail_gate 1] 0.145] 8.72 [+ [tail_gate 34] 0.145] 8.95
rect m1 [- [tail_contact 18] 0.115] 8.5 [+ [tail_contact 18] 0.115] 8.8

# XRB bottom end over the resistor to the strap, XMD drain
rect m1 0.7   2.7 0.95 9.35
rect m1 0.7   9.1 3.2  9.35
rect m1 2.875 8.9 3.2  9.35
rect m1 2.02  9.1 2.25 9.9

# ---------------------------------------------------------------- in and ref

# Gate straps, in at the top and ref at the bottom, both the same length
foreach j {2 14} {
    set x1 [pair_gate $j] ;  set x2 [pair_gate [+ $j 3]]
    rect poly [- $x1 0.165] 17.49 [+ $x2 0.165] 17.82
    rect li   [- $x1 0.165] 17.57 [+ $x2 0.165] 17.74
}
set x1 [pair_gate 6] ;  set x2 [pair_gate 13]
rect poly [- $x1 0.165] 9.69 [+ $x2 0.165] 10.02
rect li   [- $x1 0.165] 9.77 [+ $x2 0.165] 9.94
set x1 [pair_gate 2] ;  set x2 [pair_gate 17]
rect m1 [- $x1 0.145] 17.54 [+ $x2 0.145] 17.77
rect m1 [- $x1 0.145] 9.74  [+ $x2 0.145] 9.97

# West on metal 3, mirrored about the pair row
set x [+ [pair_gate 2] 0.08]
foreach y {17.9 9.61} {
    via1 $x $y
    via2 $x $y
    rect m3 0 [- $y 0.19] $x [+ $y 0.19]
}

# ---------------------------------------------------------------- outp and outn

# Side by side on metal 2, 1 um apart, under the load ends to the east edge
set x [- [pair_contact 3] 0.16]
rect m2 $x 15.44 $edge_x 15.76
rect m2 $x 16.44 $edge_x 16.76
foreach k {7 9 11 13} { via1 [pair_contact $k] 15.6 }
foreach k {3 5 15 17} { via1 [pair_contact $k] 16.6 }
via1 [+ $load_x 0.945] 15.6
via1 [- $load_x 0.945] 16.6

# ---------------------------------------------------------------- en and en_b

# Trunks on metal 2, en nearer the column
set en_x 3.8 ;  set en_b_x 4.6
rect m2 [- $en_x 0.16]   13.0  [+ $en_x 0.16]   22.12
rect m2 [- $en_b_x 0.16] 10.93 [+ $en_b_x 0.16] 23.14
rect m2 0 18.84 $en_x 19.16

# XMD gate, XMI2 drain and gate
rect m1 2.21  10.98  $en_b_x 11.21  ;  via1 $en_b_x 11.095
rect m1 2.46  12.52  $en_b_x 12.76  ;  via1 $en_b_x 12.64
rect m1 2.21  13.05  $en_x   13.28  ;  via1 $en_x   13.165

# XMI1 drain and gate, XMS gate
rect m1 3.31  21.0   $en_b_x 21.28  ;  via1 $en_b_x 21.14
rect m1 3.055 21.845 $en_x   22.075 ;  via1 $en_x   21.96
rect m1 3.055 22.865 $en_b_x 23.095 ;  via1 $en_b_x 22.98

# Spare gate pads, grown to the minimum area
rect m1 2.21  11.885 2.5   12.23
rect m1 3.055 20.09  3.345 20.435
rect m1 3.055 25.505 3.345 25.85

# ---------------------------------------------------------------- bias_top

rect m1 0.7 24.15 3.05 24.45

# ---------------------------------------------------------------- vdd

rect m1 0 26.6 $edge_x $top_y
rect m1 2.435 26.1 3.965 26.7
foreach x [list [- $load_x 0.945] [+ $load_x 0.945]] {
    rect m1 [- $x 0.655] 23.0 [+ $x 0.655] 26.7
}

# XMI1 and XMS sources
rect li 2.41 21.05 2.95 21.23
rect li 3.45 24.2  3.99 24.4

# ---------------------------------------------------------------- ports

# The devices are flattened into the top cell first, so that a ring side
# shared by two devices becomes one contact with one set of cuts.
flatten rx_amp_flat
load rx_amp_flat
cellname delete rx_amp
cellname rename rx_amp_flat rx_amp

pin in   m3 0                 17.71 0.4     18.09
pin ref  m3 0                 9.42  0.4     9.8
pin en   m2 0                 18.84 0.4     19.16
pin outp m2 [- $edge_x 0.4]   15.44 $edge_x 15.76
pin outn m2 [- $edge_x 0.4]   16.44 $edge_x 16.76
pin vdd  m1 0                 26.6  0.4     $top_y
pin vss  m1 12.0              0.0   12.4    0.15

save rx_amp
gds write rx_amp.gds
quit -noprompt
