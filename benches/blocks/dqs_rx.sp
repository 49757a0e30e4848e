dqs_rx duty and delay
* ---------------------------------------------------------------------------
* dqs_rx.sp: strobe receiver duty, spacing, delay and current
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* ---------------------------------------------------------------- strobe
* Three strobe pairs at 800 MHz with 200 ps edges through 50 ohm: low common
* mode at the smallest swing, high common mode at the smallest swing, and
* the full 2.7 Vpp swing up to VDDQ.
.param period = 1.25n
.param edge   = 200p
.param high   = {period/2-edge}

* ---------------------------------------------------------------- supplies
* One supply per receiver, so each current reads apart.
V1 vdd 0 {vdd}
Vlow  vdd_low  0 {vdd}
Vhigh vdd_high 0 {vdd}
Vfull vdd_full 0 {vdd}
Vidle vdd_idle 0 {vdd}
Ven en 0 {vdd}

* ---------------------------------------------------------------- low common mode
Vlow_t src_low_t 0 pulse(0.75 1.05 0.2n {edge} {edge} {high} {period})
Vlow_c src_low_c 0 pulse(1.05 0.75 0.2n {edge} {edge} {high} {period})
Rlow_t src_low_t low_t 50
Rlow_c src_low_c low_c 50
Xlow low_t low_c en clk_low clk_low_b vdd_low 0 dqs_rx
Xlow_delay clk_low clk_low_b 0 0 0 0 0 0 0 0 dly_low dly_low_b vdd 0 dqs_delay

* ---------------------------------------------------------------- high common mode
Vhigh_t src_high_t 0 pulse(1.25 1.55 0.2n {edge} {edge} {high} {period})
Vhigh_c src_high_c 0 pulse(1.55 1.25 0.2n {edge} {edge} {high} {period})
Rhigh_t src_high_t high_t 50
Rhigh_c src_high_c high_c 50
Xhigh high_t high_c en clk_high clk_high_b vdd_high 0 dqs_rx
Xhigh_delay clk_high clk_high_b 0 0 0 0 0 0 0 0 dly_high dly_high_b vdd 0 dqs_delay

* ---------------------------------------------------------------- full swing
Vfull_t src_full_t 0 pulse({vdd-1.35} {vdd} 0.2n {edge} {edge} {high} {period})
Vfull_c src_full_c 0 pulse({vdd} {vdd-1.35} 0.2n {edge} {edge} {high} {period})
Rfull_t src_full_t full_t 50
Rfull_c src_full_c full_c 50
Xfull full_t full_c en clk_full clk_full_b vdd_full 0 dqs_rx
Xfull_delay clk_full clk_full_b 0 0 0 0 0 0 0 0 dly_full dly_full_b vdd 0 dqs_delay

* ---------------------------------------------------------------- idle
* Receiver off with the low common mode strobe still running.
Xidle low_t low_c 0 clk_idle clk_idle_b vdd_idle 0 dqs_rx
Cload_idle clk_idle 0 15f
Cload_idle_b clk_idle_b 0 15f

.control
set num_threads=1
tran 10p 6n
let vh = 0.5*v(vdd)[0]
let missing = 0

* ---------------------------------------------------------------- per case
* Duty distortion is the clock high time less the strobe high time, both at
* their crossings, over the third strobe period.  The spacing is the clk_b
* rise less the clk rise, less the same spacing of the strobe crossings,
* which is the error that reaches the odd slicer.
let tin_r = -1
let tin_f = -1
let tout_r = -1
let tout_f = -1
let tout_b = -1
meas tran tin_r when v(low_t)=v(low_c) rise=3
meas tran tin_f when v(low_t)=v(low_c) fall=3
meas tran tout_r when v(clk_low)=$&vh rise=1 td=$&tin_r
meas tran tout_f when v(clk_low)=$&vh fall=1 td=$&tin_f
meas tran tout_b when v(clk_low_b)=$&vh rise=1 td=$&tin_f
if (tin_r < 0) | (tin_f < 0) | (tout_r < tin_r) | (tout_f < tin_f) | (tout_b < tin_f)
  let missing = missing + 1
end
let duty_ps = ((tout_f - tout_r) - (tin_f - tin_r))*1e12
let duty_pct = duty_ps/12.5
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let spacing_ps = ((tout_b - tout_r) - (tin_f - tin_r))*1e12
meas tran iavg avg i(vlow) from=2n to=6n
let current_ua = -iavg*1e6
echo "low_duty_ps = $&duty_ps"
echo "low_duty_pct = $&duty_pct"
echo "low_delay_rise_ps = $&delay_rise_ps"
echo "low_delay_fall_ps = $&delay_fall_ps"
echo "low_spacing_ps = $&spacing_ps"
echo "low_current_ua = $&current_ua"

let tin_r = -1
let tin_f = -1
let tout_r = -1
let tout_f = -1
let tout_b = -1
meas tran tin_r when v(high_t)=v(high_c) rise=3
meas tran tin_f when v(high_t)=v(high_c) fall=3
meas tran tout_r when v(clk_high)=$&vh rise=1 td=$&tin_r
meas tran tout_f when v(clk_high)=$&vh fall=1 td=$&tin_f
meas tran tout_b when v(clk_high_b)=$&vh rise=1 td=$&tin_f
if (tin_r < 0) | (tin_f < 0) | (tout_r < tin_r) | (tout_f < tin_f) | (tout_b < tin_f)
  let missing = missing + 1
end
let duty_ps = ((tout_f - tout_r) - (tin_f - tin_r))*1e12
let duty_pct = duty_ps/12.5
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let spacing_ps = ((tout_b - tout_r) - (tin_f - tin_r))*1e12
meas tran iavg avg i(vhigh) from=2n to=6n
let current_ua = -iavg*1e6
echo "high_duty_ps = $&duty_ps"
echo "high_duty_pct = $&duty_pct"
echo "high_delay_rise_ps = $&delay_rise_ps"
echo "high_delay_fall_ps = $&delay_fall_ps"
echo "high_spacing_ps = $&spacing_ps"
echo "high_current_ua = $&current_ua"

let tin_r = -1
let tin_f = -1
let tout_r = -1
let tout_f = -1
let tout_b = -1
meas tran tin_r when v(full_t)=v(full_c) rise=3
meas tran tin_f when v(full_t)=v(full_c) fall=3
meas tran tout_r when v(clk_full)=$&vh rise=1 td=$&tin_r
meas tran tout_f when v(clk_full)=$&vh fall=1 td=$&tin_f
meas tran tout_b when v(clk_full_b)=$&vh rise=1 td=$&tin_f
if (tin_r < 0) | (tin_f < 0) | (tout_r < tin_r) | (tout_f < tin_f) | (tout_b < tin_f)
  let missing = missing + 1
end
let duty_ps = ((tout_f - tout_r) - (tin_f - tin_r))*1e12
let duty_pct = duty_ps/12.5
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let spacing_ps = ((tout_b - tout_r) - (tin_f - tin_r))*1e12
meas tran iavg avg i(vfull) from=2n to=6n
let current_ua = -iavg*1e6
echo "full_duty_ps = $&duty_ps"
echo "full_duty_pct = $&duty_pct"
echo "full_delay_rise_ps = $&delay_rise_ps"
echo "full_delay_fall_ps = $&delay_fall_ps"
echo "full_spacing_ps = $&spacing_ps"
echo "full_current_ua = $&current_ua"

* ---------------------------------------------------------------- idle
meas tran idle_max max v(clk_idle) from=2n to=6n
meas tran idle_max_b max v(clk_idle_b) from=2n to=6n
meas tran idle_avg avg i(vidle) from=2n to=6n
let idle_current_ua = -idle_avg*1e6
echo "idle_clk_max_v = $&idle_max"
echo "idle_clk_b_max_v = $&idle_max_b"
echo "idle_current_ua = $&idle_current_ua"
echo "missing_edges = $&missing"
.endc

.end
