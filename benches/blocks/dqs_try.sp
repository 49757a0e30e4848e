dqs_delay code sweep
* ---------------------------------------------------------------------------
* dqs_delay.sp: strobe delay per code, steps, range and duty
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* ---------------------------------------------------------------- timing
* Each code holds for one window; the last strobe period of the window is
* measured, so a window must exceed the longest delay plus one period.
.param period = 1.25n
.param window = 7.5n
.param codes  = 256

* ---------------------------------------------------------------- supply
V1 vdd 0 {vdd}

* ---------------------------------------------------------------- strobe in
Vstrobe strobe_src 0 pulse(0 {vdd} 0.2n 80p 80p {period/2-80p} {period})
Rstrobe strobe_src clk_in 200

* ---------------------------------------------------------------- code
* Bit b toggles every 2^b windows, so window k holds code k.
Vcode0 code0 0 pulse(0 {vdd} {1*window}   100p 100p {1*window-100p}   {2*window})
Vcode1 code1 0 pulse(0 {vdd} {2*window}   100p 100p {2*window-100p}   {4*window})
Vcode2 code2 0 pulse(0 {vdd} {4*window}   100p 100p {4*window-100p}   {8*window})
Vcode3 code3 0 pulse(0 {vdd} {8*window}   100p 100p {8*window-100p}   {16*window})
Vcode4 code4 0 pulse(0 {vdd} {16*window}  100p 100p {16*window-100p}  {32*window})
Vcode5 code5 0 pulse(0 {vdd} {32*window}  100p 100p {32*window-100p}  {64*window})
Vcode6 code6 0 pulse(0 {vdd} {64*window}  100p 100p {64*window-100p}  {128*window})
Vcode7 code7 0 pulse(0 {vdd} {128*window} 100p 100p {128*window-100p} {256*window})

* ---------------------------------------------------------------- device
Xdelay clk_in code7 code6 code5 code4 code3 code2 code1 code0 clk clk_b vdd 0 dqs_delay

* ---------------------------------------------------------------- slicer loads
Vinp inp 0 0.91
Vinn inn 0 0.90
Xeven inp inn clk even_p even_n vdd 0 strongarm
Xodd inp inn clk_b odd_p odd_n vdd 0 strongarm
Cw_clk clk 0 5f
Cw_clk_b clk_b 0 5f

.control
set num_threads=1
let p = 1.25e-9
let w = 7.5e-9
let n = 12
let tstop = n*w
tran 2p $&tstop

let vh = 0.5*v(vdd)[0]
meas tran tin_r when v(clk_in)=$&vh rise=1
meas tran tin_f when v(clk_in)=$&vh fall=1

* ---------------------------------------------------------------- edges per code
let phase_r = vector(n)
let phase_f = vector(n)
let duty = vector(n)
let missing = 0
let k = 0
while k < n
  let tm = (k+1)*w - 1.5*p
  let tr = -1
  let tf = -1
  let tb = -1
  meas tran tr when v(clk)=$&vh rise=1 td=$&tm
  meas tran tf when v(clk)=$&vh fall=1 td=$&tm
  meas tran tb when v(clk_b)=$&vh rise=1 td=$&tr
  if (tr < 0) | (tf < 0) | (tb < 0)
    let missing = missing + 1
  end
  let dr = tr - tin_r
  let df = tf - tin_f
  let phase_r[k] = dr - p*floor(dr/p)
  let phase_f[k] = df - p*floor(df/p)
  let duty[k] = tb - tr - p/2
  let k = k + 1
end

* ---------------------------------------------------------------- unwrap
* Delay at code 0 is below one period, and a step is far below half of one.
let delay_r = vector(n)
let delay_f = vector(n)
let delay_r[0] = phase_r[0]
let delay_f[0] = phase_f[0]
let k = 1
while k < n
  let jr = phase_r[k] - phase_r[k-1]
  let jf = phase_f[k] - phase_f[k-1]
  let delay_r[k] = delay_r[k-1] + jr - p*floor(jr/p + 0.5)
  let delay_f[k] = delay_f[k-1] + jf - p*floor(jf/p + 0.5)
  let k = k + 1
end

* ---------------------------------------------------------------- figures
let monotonic = 1
let max_step = 0
let min_step = 1
let k = 1
while k < n
  let sr = delay_r[k] - delay_r[k-1]
  let sf = delay_f[k] - delay_f[k-1]
  if (sr <= 0) | (sf <= 0)
    let monotonic = 0
  end
  if sr > max_step
    let max_step = sr
  end
  if sf > max_step
    let max_step = sf
  end
  if sr < min_step
    let min_step = sr
  end
  if sf < min_step
    let min_step = sf
  end
  let k = k + 1
end
let skew = 0
let k = 0
while k < n
  let sk = abs(delay_f[k] - delay_r[k])
  if sk > skew
    let skew = sk
  end
  let k = k + 1
end

let max_step_ps = max_step*1e12
let min_step_ps = min_step*1e12
let range_ps = (delay_r[n-1] - delay_r[0])*1e12
let range_fall_ps = (delay_f[n-1] - delay_f[0])*1e12
let delay0_ps = delay_r[0]*1e12
let duty_error_ps = vecmax(abs(duty))*1e12
let edge_skew_ps = skew*1e12
echo "missing_edges = $&missing"
echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "range_ps = $&range_ps"
echo "range_fall_ps = $&range_fall_ps"
echo "delay0_ps = $&delay0_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "rise_fall_skew_ps = $&edge_skew_ps"

* ---------------------------------------------------------------- code table
let k = 0
while k < n
  let dps = delay_r[k]*1e12
  let fps = delay_f[k]*1e12
  echo "delay_rise_ps[$&k] = $&dps"
  echo "delay_fall_ps[$&k] = $&fps"
  let k = k + 1
end
.endc

.end
