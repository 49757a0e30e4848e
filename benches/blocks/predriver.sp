predriver gate edges, overlap and break-before-make, switched charge and output enable
* ---------------------------------------------------------------------------
* predriver.sp: gate edges, edge overlaps and oe into the driver
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

V1 vdd 0 {vdd}

* data source, 50 ohm with 50 ps edges into a CMOS inverter, UI 625 ps
* din = 0 0 1 1 0 1 0 0 1 0 1 1 1 0 0 0
Vsrc src 0 pwl(0 {vdd} 1225p {vdd} 1275p 0 2475p 0 2525p {vdd} 3100p {vdd} 3150p 0
+ 3725p 0 3775p {vdd} 4975p {vdd} 5025p 0 5600p 0 5650p {vdd} 6225p {vdd} 6275p 0
+ 8100p 0 8150p {vdd} 10n {vdd})
Rsrc src src_r 50

.subckt source_inv in out vdd
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMN out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* ---------------------------------------------------------------- code 31
* edges of every gate line, break-before-make, charge at the full code
Xia src_r din_a vdd source_inv
Vpre_a vpre_a 0 {vdd}
Xpa din_a vdd vdd vdd vdd vdd vdd a_pd5 a_pd4 a_pd3 a_pd2 a_pd1 a_pd0 a_pu5 a_pu4 a_pu3 a_pu2 a_pu1 a_pu0
+ vpre_a 0 predriver
Xda pad_a a_pd5 a_pd4 a_pd3 a_pd2 a_pd1 a_pd0 a_pu5 a_pu4 a_pu3 a_pu2 a_pu1 a_pu0 vdd 0 driver
* pad estimate on every copy: the 200 fF of the pad cell, whose ESD diode
* model slows this transient many times over
Cpad_a pad_a 0 200f
* far-end termination of the line, 40 ohm to vdd
Rta pad_a vdd 40

* ---------------------------------------------------------------- code 11
* the typical ZQ code, for the switched charge and the pad delays
Xib src_r din_b vdd source_inv
Vpre_b vpre_b 0 {vdd}
Xpb din_b vdd 0 vdd 0 vdd vdd b_pd5 b_pd4 b_pd3 b_pd2 b_pd1 b_pd0 b_pu5 b_pu4 b_pu3 b_pu2 b_pu1 b_pu0
+ vpre_b 0 predriver
Xdb pad_b b_pd5 b_pd4 b_pd3 b_pd2 b_pd1 b_pd0 b_pu5 b_pu4 b_pu3 b_pu2 b_pu1 b_pu0 vdd 0 driver
Cpad_b pad_b 0 200f
Rtb pad_b vdd 40

* ---------------------------------------------------------------- oe low
Xic src_r din_c vdd source_inv
Xpc din_c 0 vdd vdd vdd vdd vdd c_pd5 c_pd4 c_pd3 c_pd2 c_pd1 c_pd0 c_pu5 c_pu4 c_pu3 c_pu2 c_pu1 c_pu0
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

* din rises at 1.25 ns: the pull-up turns on no later than the pull-down
* turns off, so each pu_g falls through mid-supply before its pd_g does
meas tran pd0_off when v(a_pd0)=$&half fall=1 td=1.25n
meas tran pu0_on when v(a_pu0)=$&half fall=1 td=1.25n
meas tran pd5_off when v(a_pd5)=$&half fall=1 td=1.25n
meas tran pu5_on when v(a_pu5)=$&half fall=1 td=1.25n
let overlap_rise_base_ps = (pd0_off - pu0_on) * 1e12
let overlap_rise_trim_ps = (pd5_off - pu5_on) * 1e12
echo "overlap_pad_rise_base_ps = $&overlap_rise_base_ps"
echo "overlap_pad_rise_trim_ps = $&overlap_rise_trim_ps"

* din falls at 2.5 ns: break-before-make, pull-up off (90 %) before
* pull-down on (10 %)
meas tran pu0_off when v(a_pu0)=$&high rise=1 td=2.5n
meas tran pd0_on when v(a_pd0)=$&low rise=1 td=2.5n
meas tran pu5_off when v(a_pu5)=$&high rise=1 td=2.5n
meas tran pd5_on when v(a_pd5)=$&low rise=1 td=2.5n
let bbm_fall_base_ps = (pd0_on - pu0_off) * 1e12
let bbm_fall_trim_ps = (pd5_on - pu5_off) * 1e12
echo "bbm_pad_fall_base_ps = $&bbm_fall_base_ps"
echo "bbm_pad_fall_trim_ps = $&bbm_fall_trim_ps"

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
