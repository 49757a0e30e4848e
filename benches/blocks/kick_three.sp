monitor kickback on the data slicers' inputs
* ---------------------------------------------------------------------------
* kick_three.sp: monitor kickback at the data slicers' sampling instants
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ring_link 0 holds the monitor's clock low from the bench in place of the ring
.param ring_on=1 dither_on=1 ring_link=1
.param period=1.25n edge=50p t_first=1.5n t_stop=81.5n
.param pad_mid={0.75*vdd} pad_span=40m
* attenuator output at pad_mid, 0.55 pad + 0.337 vdd
.param ref_level={(0.55*0.75+0.337)*vdd}

* supplies
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* pad crosses the 40 ohm mid-eye slowly, through the line and termination
Vpad pad_src 0 pwl(0 {pad_mid-pad_span} {t_stop} {pad_mid+pad_span})
Rpad pad_src pad 22
* Capacitor estimate of the pad cell, whose ESD diodes stall the transient.
Cpad pad 0 200f

* reference: the DAC's output resistance at mid code (estimate) and its MIM
Vref ref_src 0 {ref_level}
Rref ref_src ref 8k
XCref ref 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=4 m=4
Cw_ref ref 0 20f

Xatt pad en att vdd 0 rx_atten
Xamp att ref en ampp ampn vdd 0 rx_amp

* strobe clocks through the delay line's output resistance, 50 ps edges
Vclk clk_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {period/2-edge} {period})
Vclk_b clk_b_src 0 pulse({vdd} 0 {t_first-edge/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk 100
Rclk_b clk_b_src clk_b 100

* ring enable and an LFSR-like dither from the logic, 1 kohm and 100 ps edges
Vring ring_src 0 pwl(0 0 1n 0 1.1n {ring_on*vdd})
Rring ring_src ring_en 1k
Vdither dither_src 0 pwl(0 0 17n 0 17.1n {dither_on*vdd} 29n {dither_on*vdd} 29.1n 0 37n 0
+ 37.1n {dither_on*vdd} 41n {dither_on*vdd} 41.1n 0 58n 0 58.1n {dither_on*vdd} 71n {dither_on*vdd}
+ 71.1n 0)
Rdither dither_src dither 1k
Xring ring_en dither ring_clk vdd 0 ring_osc
Rlink ring_clk mon_clk {1 + (1 - ring_link) * 1e12}
Rheld mon_clk 0 {1 + ring_link * 1e12}

* the three slicers on the amplifier outputs
Xeven ampp ampn clk   even_p even_n vdd 0 slicer
Xodd  ampp ampn clk_b odd_p  odd_n  vdd 0 slicer
Xmon  ampp ampn mon_clk mon_p mon_n vdd 0 slicer
Cw_ampp ampp 0 {amp_out_wire}
Cw_ampn ampn 0 {amp_out_wire}
* retiming flip-flop inputs, estimate
Cload_even_p even_p 0 5f
Cload_even_n even_n 0 5f
Cload_odd_p odd_p 0 5f
Cload_odd_n odd_n 0 5f
Cload_mon_p mon_p 0 5f
Cload_mon_n mon_n 0 5f

.control
set num_threads=1
option klu method=gear reltol=1e-4

* The same input and clocks three times: the monitor's clock held low by the
* bench, the ring gated as in mission mode with the dither still toggling,
* and the ring running as during a histogram sweep.
alterparam ring_on=0
alterparam dither_on=0
alterparam ring_link=0
reset
tran 5p 81.5n
linearize
let quiet = v(ampp) - v(ampn)
let quiet_common = (v(ampp) + v(ampn)) / 2
let quiet_att = v(att)
let quiet_ref = v(ref)
set quiet_plot = "$curplot"

alterparam dither_on=1
alterparam ring_link=1
reset
tran 5p 81.5n
linearize
let gated = v(ampp) - v(ampn)
let gated_ring = vecmax(v(mon_clk)) - vecmin(v(mon_clk))
set gated_plot = "$curplot"
set ring_gated_swing = "$&gated_ring"

alterparam ring_on=1
reset
tran 5p 81.5n
linearize
let noisy = v(ampp) - v(ampn)
let kick = noisy - {$quiet_plot}.quiet
let gated_kick = {$gated_plot}.gated - {$quiet_plot}.quiet
let ref_kick = v(ref) - {$quiet_plot}.quiet_ref
let att_kick = v(att) - {$quiet_plot}.quiet_att
let common_kick = (v(ampp) + v(ampn)) / 2 - {$quiet_plot}.quiet_common
let half = v(vdd)[0] / 2
echo ring_gated_swing_v = $ring_gated_swing

* ring frequency over the run
meas tran ring_first when v(ring_clk)=$&half rise=3
meas tran ring_last when v(ring_clk)=$&half rise=10
let ring_mhz = 7 / (ring_last - ring_first) / 1e6
echo ring_mhz = $&ring_mhz

* Sampling instants are the clock crossings at the slicers' pins, which repeat
* every period, so the first two of each clock set the grid.
meas tran even_first when v(clk)=$&half rise=2
meas tran odd_first when v(clk_b)=$&half rise=2
let step = 5p
let worst = 0
let worst_at = 0
let gated_worst = 0
let count = 0
let k = 0
while k < 62
  let at_even = floor((even_first + k * 1.25n) / step + 0.5)
  let at_odd = floor((odd_first + k * 1.25n) / step + 0.5)
  if abs(kick[at_even]) > worst
    let worst = abs(kick[at_even])
    let worst_at = time[at_even]
  end
  if abs(kick[at_odd]) > worst
    let worst = abs(kick[at_odd])
    let worst_at = time[at_odd]
  end
  if abs(gated_kick[at_even]) > gated_worst
    let gated_worst = abs(gated_kick[at_even])
  end
  if abs(gated_kick[at_odd]) > gated_worst
    let gated_worst = abs(gated_kick[at_odd])
  end
  let count = count + 2
  let k = k + 1
end
let worst_mv = worst * 1e3
let worst_ns = worst_at * 1e9
let gated_worst_mv = gated_worst * 1e3
let gated_peak_mv = vecmax(abs(gated_kick)) * 1e3
let peak_mv = vecmax(abs(kick)) * 1e3
let ref_peak_mv = vecmax(abs(ref_kick)) * 1e3
let att_peak_mv = vecmax(abs(att_kick)) * 1e3
let common_peak_mv = vecmax(abs(common_kick)) * 1e3
let fraction_of_resolution = worst_mv / 5
let fraction_of_offset_sigma = worst_mv / 6
echo sampling_instants = $&count
echo gated_kick_at_sampling_mv = $&gated_worst_mv
echo gated_kick_peak_mv = $&gated_peak_mv
echo kick_at_sampling_mv = $&worst_mv
echo kick_at_sampling_time_ns = $&worst_ns
echo kick_peak_mv = $&peak_mv
echo ref_kick_peak_mv = $&ref_peak_mv
echo att_kick_peak_mv = $&att_peak_mv
echo common_kick_peak_mv = $&common_peak_mv
echo kick_over_resolution = $&fraction_of_resolution
echo kick_over_offset_sigma = $&fraction_of_offset_sigma
set wr_singlescale
set wr_vecnames
wrdata kick.txt kick gated_kick common_kick att_kick ref_kick v(ring_clk) v(clk) v(clk_b)
.endc
.end
