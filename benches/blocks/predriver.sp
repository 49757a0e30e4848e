predriver gate edges, pull-up and pull-down overlap, switched charge and output enable
* ---------------------------------------------------------------------------
* predriver.sp: gate edges, overlaps and oe into the driver
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

V1 vdd 0 {vdd}

* data source, 50 ohm with 50 ps edges into two CMOS inverters, the last one
* the size of the serializer's output stage, UI 625 ps
* din = 0 0 1 1 0 1 0 0 1 0 1 1 1 0 0 0
Vsrc src 0 pwl(0 0 1225p 0 1275p {vdd} 2475p {vdd} 2525p 0 3100p 0 3150p {vdd}
+ 3725p {vdd} 3775p 0 4975p 0 5025p {vdd} 5600p {vdd} 5650p 0 6225p 0 6275p {vdd}
+ 8100p {vdd} 8150p 0 10n 0)
Rsrc src src_r 50

.subckt source_drive in din vdd
XMP mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMN mid in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 din mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 din mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.107 nrs=0.107 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ---------------------------------------------------------------- code 31
* edges and overlap of every gate line, charge at the full code
Xia src_r din_a vdd source_drive
Vpre_a vpre_a 0 {vdd}
Xpa din_a vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd a_pd5 a_pd4 a_pd3 a_pd2 a_pd1 a_pd0 a_pu5 a_pu4 a_pu3 a_pu2 a_pu1 a_pu0
+ vpre_a 0 predriver
Xda pad_a a_pd5 a_pd4 a_pd3 a_pd2 a_pd1 a_pd0 a_pu5 a_pu4 a_pu3 a_pu2 a_pu1 a_pu0 vdd 0 driver
* pad estimate on every copy: the 200 fF of the pad cell, whose ESD diode
* model slows this transient many times over
Cpad_a pad_a 0 200f
* far-end termination of the line, 40 ohm to vdd
Rta pad_a vdd 40

* ---------------------------------------------------------------- code 11
* a mid code near the typical ZQ code, for the switched charge and the pad delays
Xib src_r din_b vdd source_drive
Vpre_b vpre_b 0 {vdd}
Xpb din_b vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd vdd b_pd5 b_pd4 b_pd3 b_pd2 b_pd1 b_pd0 b_pu5 b_pu4 b_pu3 b_pu2 b_pu1 b_pu0
+ vpre_b 0 predriver
Xdb pad_b b_pd5 b_pd4 b_pd3 b_pd2 b_pd1 b_pd0 b_pu5 b_pu4 b_pu3 b_pu2 b_pu1 b_pu0 vdd 0 driver
Cpad_b pad_b 0 200f
Rtb pad_b vdd 40

* ---------------------------------------------------------------- oe low
Xic src_r din_c vdd source_drive
Xpc din_c 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd c_pd5 c_pd4 c_pd3 c_pd2 c_pd1 c_pd0 c_pu5 c_pu4 c_pu3 c_pu2 c_pu1 c_pu0
+ vdd 0 predriver
Xdc pad_c c_pd5 c_pd4 c_pd3 c_pd2 c_pd1 c_pd0 c_pu5 c_pu4 c_pu3 c_pu2 c_pu1 c_pu0 vdd 0 driver
Cpad_c pad_c 0 200f
Vtc term_c 0 {vdd}
Rtc pad_c term_c 40

* The enable gates of the predriver feed back on each other, and dynamic gmin
* stepping fails on them before ngspice recovers.  Source stepping solves the
* operating point directly.
.options gminsteps=0

.control
set num_threads=1
tran 2p 10n
let supply = v(vdd)[0]
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let swing_mid = 0.75 * supply

* gate edges 10-90 %, falls after the din rise at 1.25 ns and rises after
* the din fall at 2.5 ns
let edge_min = 1
let edge_max = 0
foreach node a_pd0 a_pd1 a_pd2 a_pd3 a_pd4 a_pd5 a_pu0 a_pu1 a_pu2 a_pu3 a_pu4 a_pu5
  meas tran rise_time trig v($node) val=$&low rise=1 td=2.5n targ v($node) val=$&high rise=1 td=2.5n
  meas tran fall_time trig v($node) val=$&high fall=1 td=1.25n targ v($node) val=$&low fall=1 td=1.25n
  let rise_ps = rise_time * 1e12
  let fall_ps = fall_time * 1e12
  echo "edge_rise_$node = $&rise_ps"
  echo "edge_fall_$node = $&fall_ps"
  if rise_time < edge_min
    let edge_min = rise_time
  end
  if fall_time < edge_min
    let edge_min = fall_time
  end
  if rise_time > edge_max
    let edge_max = rise_time
  end
  if fall_time > edge_max
    let edge_max = fall_time
  end
end
let edge_min_ps = edge_min * 1e12
let edge_max_ps = edge_max * 1e12
echo "edge_min_ps = $&edge_min_ps"
echo "edge_max_ps = $&edge_max_ps"

* Overlap at mid-supply, positive while both devices are on: on the pad rise
* (din up at 1.25 ns) the pull-down lets go after the pull-up is on, on the
* pad fall (din down at 2.5 ns) the pull-up lets go after the pull-down is on.
* Each figure pairs the latest gate line to let go with the earliest to turn
* on (max) and the earliest with the latest (min).
let off_first = 1
let off_last = 0
let on_first = 1
let on_last = 0
foreach bit 0 1 2 3 4 5
  meas tran t_off when v(a_pd$bit)=$&half fall=1 td=1.25n
  meas tran t_on when v(a_pu$bit)=$&half fall=1 td=1.25n
  if t_off < off_first
    let off_first = t_off
  end
  if t_off > off_last
    let off_last = t_off
  end
  if t_on < on_first
    let on_first = t_on
  end
  if t_on > on_last
    let on_last = t_on
  end
end
let overlap_max = (off_last - on_first) * 1e12
let overlap_min = (off_first - on_last) * 1e12
echo "overlap_rise_a_max_ps = $&overlap_max"
echo "overlap_rise_a_min_ps = $&overlap_min"

let off_first = 1
let off_last = 0
let on_first = 1
let on_last = 0
foreach bit 0 1 2 3 4 5
  meas tran t_off when v(a_pu$bit)=$&half rise=1 td=2.5n
  meas tran t_on when v(a_pd$bit)=$&half rise=1 td=2.5n
  if t_off < off_first
    let off_first = t_off
  end
  if t_off > off_last
    let off_last = t_off
  end
  if t_on < on_first
    let on_first = t_on
  end
  if t_on > on_last
    let on_last = t_on
  end
end
let overlap_max = (off_last - on_first) * 1e12
let overlap_min = (off_first - on_last) * 1e12
echo "overlap_fall_a_max_ps = $&overlap_max"
echo "overlap_fall_a_min_ps = $&overlap_min"

let off_first = 1
let off_last = 0
let on_first = 1
let on_last = 0
foreach bit 0 1 2 4
  meas tran t_off when v(b_pd$bit)=$&half fall=1 td=1.25n
  meas tran t_on when v(b_pu$bit)=$&half fall=1 td=1.25n
  if t_off < off_first
    let off_first = t_off
  end
  if t_off > off_last
    let off_last = t_off
  end
  if t_on < on_first
    let on_first = t_on
  end
  if t_on > on_last
    let on_last = t_on
  end
end
let overlap_max = (off_last - on_first) * 1e12
let overlap_min = (off_first - on_last) * 1e12
echo "overlap_rise_b_max_ps = $&overlap_max"
echo "overlap_rise_b_min_ps = $&overlap_min"

let off_first = 1
let off_last = 0
let on_first = 1
let on_last = 0
foreach bit 0 1 2 4
  meas tran t_off when v(b_pu$bit)=$&half rise=1 td=2.5n
  meas tran t_on when v(b_pd$bit)=$&half rise=1 td=2.5n
  if t_off < off_first
    let off_first = t_off
  end
  if t_off > off_last
    let off_last = t_off
  end
  if t_on < on_first
    let on_first = t_on
  end
  if t_on > on_last
    let on_last = t_on
  end
end
let overlap_max = (off_last - on_first) * 1e12
let overlap_min = (off_first - on_last) * 1e12
echo "overlap_fall_b_max_ps = $&overlap_max"
echo "overlap_fall_b_min_ps = $&overlap_min"

* pad delays at code 11, din 50 % to pad 75 % of the supply
meas tran din_up when v(din_b)=$&half rise=1 td=1.2n
meas tran pad_up when v(pad_b)=$&swing_mid rise=1 td=1.2n
meas tran din_down when v(din_b)=$&half fall=1 td=2.4n
meas tran pad_down when v(pad_b)=$&swing_mid fall=1 td=2.4n
let delay_rise_ps = (pad_up - din_up) * 1e12
let delay_fall_ps = (pad_down - din_down) * 1e12
let delay_skew_ps = delay_fall_ps - delay_rise_ps
echo "delay_pad_rise_ps = $&delay_rise_ps"
echo "delay_pad_fall_ps = $&delay_fall_ps"
echo "delay_skew_ps = $&delay_skew_ps"

* switched capacitance: the window holds four rising and four falling
* data edges and starts and ends with din low
meas tran charge_a integ i(vpre_a) from=0.95n to=9.7n
meas tran charge_b integ i(vpre_b) from=0.95n to=9.7n
let cap_edge_code31_ff = -charge_a / supply / 4 * 1e15
let cap_edge_code11_ff = -charge_b / supply / 4 * 1e15
let energy_edge_code11_pj = -charge_b * supply / 8 * 1e12
echo "cap_edge_code31_ff = $&cap_edge_code31_ff"
echo "cap_edge_code11_ff = $&cap_edge_code11_ff"
echo "energy_edge_code11_pj = $&energy_edge_code11_pj"

* oe low: every gate line held off while din toggles
let pd_high = 0
let pu_low = supply
foreach node c_pd0 c_pd1 c_pd2 c_pd3 c_pd4 c_pd5
  meas tran peak max v($node) from=0.5n to=10n
  if peak > pd_high
    let pd_high = peak
  end
end
foreach node c_pu0 c_pu1 c_pu2 c_pu3 c_pu4 c_pu5
  meas tran dip min v($node) from=0.5n to=10n
  if dip < pu_low
    let pu_low = dip
  end
end
meas tran pad_c_min min v(pad_c) from=0.5n to=10n
let pu_low_margin = supply - pu_low
let pad_c_drop_mv = (supply - pad_c_min) * 1e3
echo "oe_low_pd_g_max_v = $&pd_high"
echo "oe_low_pu_g_below_vdd_v = $&pu_low_margin"
echo "oe_low_pad_drop_mv = $&pad_c_drop_mv"
.endc
.end
