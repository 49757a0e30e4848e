dqs_delay short code sweep
* ---------------------------------------------------------------------------
* dqs_delay_short.sp: delay of codes 0 to 19, two tap changes
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* ---------------------------------------------------------------- timing
* Each code holds for one window.  The code changes while the line is idle,
* then the line drains for a gap, so that a runt from a tap change has left
* before the measured pulse enters.  The gap and the tail after the pulse
* exceed the longest delay.
.param period = 1.25n
.param gap    = 2.5n
.param window = 5.5n

* ---------------------------------------------------------------- options
* Gear integration rides through the code edges.
.option method=gear

* ---------------------------------------------------------------- supply
V1 vdd 0 {vdd}

* ---------------------------------------------------------------- strobe in
* clk_in_b is the complement, as dqs_rx drives it: the odd line rests high
* between windows and rises at the falling edge of clk_in.
Vstrobe strobe_src 0 pulse(0 {vdd} {gap} 80p 80p {period/2-80p} {window})
Rstrobe strobe_src clk_in 200
Vstrobe_b strobe_src_b 0 pulse({vdd} 0 {gap} 80p 80p {period/2-80p} {window})
Rstrobe_b strobe_src_b clk_in_b 200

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
Xdelay clk_in clk_in_b code7 code6 code5 code4 code3 code2 code1 code0 clk clk_b vdd 0 dqs_delay

* ---------------------------------------------------------------- slicer loads
Vinp inp 0 0.91
Vinn inn 0 0.90
Xeven inp inn clk even_p even_n vdd 0 slicer
Xodd inp inn clk_b odd_p odd_n vdd 0 slicer
Cw_clk clk 0 5f
Cw_clk_b clk_b 0 5f

.control
set num_threads=1

* window and code count, as in the .param lines
let w = 5.5e-9
let n = 20

* A 10 ps step ceiling keeps edge times within about 1 ps of a 2 ps run.
let tstop = n*w
tran 10p $&tstop

let vh = 0.5*v(vdd)[0]

* ---------------------------------------------------------------- edges per code
* Each slicer clock is timed by its rising edge: clk from the rise of
* clk_in, clk_b from the fall of clk_in, which is the rise of clk_in_b.
let delay_r = vector(n)
let delay_f = vector(n)
let duty = vector(n)
let missing = 0
let k = 0
while k < n
  let tk = k*w
  let tin_r = -1
  let tin_f = -1
  let tr = -1
  let tbr = -1
  meas tran tin_r when v(clk_in)=$&vh rise=1 td=$&tk
  meas tran tin_f when v(clk_in)=$&vh fall=1 td=$&tk
  meas tran tr when v(clk)=$&vh rise=1 td=$&tin_r
  meas tran tbr when v(clk_b)=$&vh rise=1 td=$&tin_f
  if (tin_r < 0) | (tin_f < 0) | (tr < tin_r) | (tbr < tin_f)
    let missing = missing + 1
  end
  let delay_r[k] = tr - tin_r
  let delay_f[k] = tbr - tin_f
  let duty[k] = (tbr - tr) - (tin_f - tin_r)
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

let max_step_ps = max_step*1e12
let min_step_ps = min_step*1e12
let range_ps = (delay_r[n-1] - delay_r[0])*1e12
let range_fall_ps = (delay_f[n-1] - delay_f[0])*1e12
let delay0_ps = delay_r[0]*1e12
let duty_error_ps = vecmax(abs(duty))*1e12
echo "missing_edges = $&missing"
echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "range_ps = $&range_ps"
echo "range_fall_ps = $&range_fall_ps"
echo "delay0_ps = $&delay0_ps"
echo "duty_error_ps = $&duty_error_ps"

* ---------------------------------------------------------------- code table
let k = 0
while k < n
  let rps = delay_r[k]*1e12
  let fps = delay_f[k]*1e12
  let dps = duty[k]*1e12
  echo "rise_ps_$&k = $&rps"
  echo "fall_ps_$&k = $&fps"
  echo "duty_ps_$&k = $&dps"
  let k = k + 1
end
.endc

.end
