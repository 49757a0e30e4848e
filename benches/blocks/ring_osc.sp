ring oscillator frequency, dither step and supply current
* ---------------------------------------------------------------------------
* ring_osc.sp: ring frequency, dither step and supply current
* ---------------------------------------------------------------------------
* signoff supplies the models and cells; run_block.py includes its own copies

* supplies; the load slicer has its own, so i(Vring) is the ring alone
Vring    vdd      0        {vdd}
Vload    vdd_sa   0        {vdd}

* logic outputs, about 1 kohm with 100 ps edges
.param dither_level=0
Ven      en_src   0        pwl(0 0 5n 0 5.1n {vdd})
Ren      en_src   en       1k
Vdither  dither_src 0      {dither_level*vdd}
Rdither  dither_src dither 1k

X1       en       dither   clk      vdd      0        ring_osc

* monitor slicer clock input as the load, inputs parked
Xload    in_p     in_n     clk      out_p    out_n    vdd_sa   0        slicer
Vin_p    in_p     0        {0.6*vdd}
Vin_n    in_n     0        {0.6*vdd}

.control
set num_threads=1

* dither off
alterparam dither_level=0
reset
tran 10p 60n
meas tran idle_ua avg i(vring) from=2n to=4.9n
meas tran rise_a when v(clk)=0.9 rise=3
meas tran rise_b when v(clk)=0.9 rise=8
meas tran supply_avg avg i(vring) from=rise_a to=rise_b
meas tran clk_low min v(clk) from=rise_a to=rise_b
meas tran clk_high max v(clk) from=rise_a to=rise_b
let freq_mhz_dither0 = 5/(rise_b - rise_a)/1e6
let supply_ua = -supply_avg*1e6
let idle_na = -idle_ua*1e9
let clk_low_v = clk_low
let clk_high_v = clk_high
print freq_mhz_dither0 supply_ua idle_na clk_low_v clk_high_v
let period_dither0 = rise_b - rise_a
set period_dither0 = "$&period_dither0"

* dither on; its own measure names, so a failure here cannot reuse the run above
alterparam dither_level=1
reset
tran 10p 60n
meas tran rise_c when v(clk)=0.9 rise=3
meas tran rise_d when v(clk)=0.9 rise=8
let freq_mhz_dither1 = 5/(rise_d - rise_c)/1e6
let dither_step_pct = 100*(1 - $period_dither0/(rise_d - rise_c))
print freq_mhz_dither1 dither_step_pct
.endc
.end
