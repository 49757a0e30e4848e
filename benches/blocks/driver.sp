driver pull-down and pull-up resistance against code
* ---------------------------------------------------------------------------
* driver.sp: driver resistance per code
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0

V1 vdd 0 {vdd}
Vc0 code0 0 {vdd*b0}
Vc1 code1 0 {vdd*b1}
Vc2 code2 0 {vdd*b2}
Vc3 code3 0 {vdd*b3}
Vc4 code4 0 {vdd*b4}

* ---------------------------------------------------------------- pull-down
* din low, pad held at 0.9 V
Xpd 0 vdd code4 code3 code2 code1 code0 code4 code3 code2 code1 code0 d_pd5 d_pd4 d_pd3 d_pd2 d_pd1 d_pd0 d_pu5 d_pu4 d_pu3 d_pu2 d_pu1 d_pu0
+ vdd 0 predriver
Xdd pad_d d_pd5 d_pd4 d_pd3 d_pd2 d_pd1 d_pd0 d_pu5 d_pu4 d_pu3 d_pu2 d_pu1 d_pu0 vdd 0 driver
Vpad_d pad_d 0 0.9

* ---------------------------------------------------------------- pull-up
* din high, pad held at 0.8 VDDQ, where an isolated one into 120 ohm starts
Xpu vdd vdd code4 code3 code2 code1 code0 code4 code3 code2 code1 code0 u_pd5 u_pd4 u_pd3 u_pd2 u_pd1 u_pd0 u_pu5 u_pu4 u_pu3 u_pu2 u_pu1 u_pu0
+ vdd 0 predriver
Xdu pad_u u_pd5 u_pd4 u_pd3 u_pd2 u_pd1 u_pd0 u_pu5 u_pu4 u_pu3 u_pu2 u_pu1 u_pu0 vdd 0 driver
Vpad_u pad_u 0 {0.8*vdd}

* ---------------------------------------------------------------- terminated
* din low against the 40 ohm termination to vdd
Xpt 0 vdd code4 code3 code2 code1 code0 code4 code3 code2 code1 code0 t_pd5 t_pd4 t_pd3 t_pd2 t_pd1 t_pd0 t_pu5 t_pu4 t_pu3 t_pu2 t_pu1 t_pu0
+ vdd 0 predriver
Xdt pad_t t_pd5 t_pd4 t_pd3 t_pd2 t_pd1 t_pd0 t_pu5 t_pu4 t_pu3 t_pu2 t_pu1 t_pu0 vdd 0 driver
Rtt pad_t vdd 40

* The enable gates of the predriver feed back on each other, and dynamic gmin
* stepping fails on them before ngspice recovers.  Source stepping solves the
* operating point directly.
.options gminsteps=0

.control
set num_threads=1
let pull_down = vector(32)
let pull_up = vector(32)
let terminated = vector(32)
let c = 0
while c < 32
  let bit0 = c - 2 * floor(c / 2)
  let bit1 = floor(c / 2) - 2 * floor(c / 4)
  let bit2 = floor(c / 4) - 2 * floor(c / 8)
  let bit3 = floor(c / 8) - 2 * floor(c / 16)
  let bit4 = floor(c / 16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  op
  let supply = v(vdd)
  let pull_down[c] = -0.9 / i(vpad_d)
  let pull_up[c] = 0.2 * supply / i(vpad_u)
  let terminated[c] = 40 * v(pad_t) / (supply - v(pad_t))
  let r = pull_down[c]
  echo "r_pd_code$&c = $&r"
  let r = pull_up[c]
  echo "r_pu_code$&c = $&r"
  let c = c + 1
end

* trim step and monotonicity over the whole code range
let step_max = 0
let monotonic = 1
let c = 1
while c < 32
  let step = (pull_down[c - 1] - pull_down[c]) / pull_down[c - 1]
  if step <= 0
    let monotonic = 0
  end
  if step > step_max
    let step_max = step
  end
  let c = c + 1
end
let step_max_pct = step_max * 100
let pu_monotonic = 1
let pu_nearest = 0
let c = 1
while c < 32
  if pull_up[c] >= pull_up[c - 1]
    let pu_monotonic = 0
  end
  if abs(pull_up[c] - 40) < abs(pull_up[pu_nearest] - 40)
    let pu_nearest = c
  end
  let c = c + 1
end
let r_pd_code14 = pull_down[14]
let r_term_code14 = terminated[14]
echo "r_pd_step_max_pct = $&step_max_pct"
echo "r_pd_monotonic = $&monotonic"
echo "r_pd_code14_ohm = $&r_pd_code14"
echo "r_pu_monotonic = $&pu_monotonic"
echo "code_pu_40 = $&pu_nearest"
echo "r_pd_terminated_code14_ohm = $&r_term_code14"
.endc
.end
