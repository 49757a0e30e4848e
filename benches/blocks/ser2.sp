ser2 timing, duty and function at 800 MHz
* ---------------------------------------------------------------------------
* ser2.sp: serializer duty error, delays, setup and hold
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param tsetup=600p thold=600p tsetup_odd=600p thold_odd=600p

V1 vdd 0 {vdd}

* clocks, 50 ohm sources with 50 ps edges, rising at 1.025 ns + k * 1.25 ns
Vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
Vclk_b clk_b_source 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
Rclk clk_source clk 50
Rclk_b clk_b_source clk_b 50

* Even data changes at the falling clk edge and odd data at the rising one,
* mid-way in each latch's window.  Cycles 0-7 send even 1 and odd 0, cycles
* 8-15 the reverse, and cycles 16-31 a mixed pattern.
Veven even_source 0 pwl(0p {vdd} 10375p {vdd} 10425p 0 20375p 0 20425p {vdd} 22875p {vdd} 22925p 0 24125p 0
+ 24175p {vdd} 25375p {vdd} 25425p 0 27875p 0 27925p {vdd} 29125p {vdd} 29175p 0 30375p 0 30425p {vdd}
+ 34125p {vdd} 34175p 0 36625p 0 36675p {vdd} 37875p {vdd} 37925p 0 39125p 0 39175p {vdd})
Vodd odd_source 0 pwl(0p 0 11000p 0 11050p {vdd} 21000p {vdd} 21050p 0 22250p 0 22300p {vdd} 24750p {vdd}
+ 24800p 0 27250p 0 27300p {vdd} 28500p {vdd} 28550p 0 29750p 0 29800p {vdd} 32250p {vdd} 32300p 0
+ 33500p 0 33550p {vdd} 36000p {vdd} 36050p 0 39750p 0 39800p {vdd})
Reven even_source d_even 50
Rodd odd_source d_odd 50
X1 d_even d_odd clk clk_b dout vdd 0 ser2

* predriver din estimate, 12 to 19 fF small-signal
Cload dout 0 15f

* setup and hold copy: one even 1 around the rising edge of cycle 4 (6.025 ns)
Vclk2 clk2_source 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
Vclk2_b clk2_b_source 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
Rclk2 clk2_source clk2 50
Rclk2_b clk2_b_source clk2_b 50
Veven2 even2_source 0 pulse(0 {vdd} {6.025n - tsetup - 25p} 50p 50p {tsetup + thold - 50p} 20n)
Reven2 even2_source d_even2 50
X2 d_even2 0 clk2 clk2_b dout2 vdd 0 ser2
* predriver din estimate
Cload2 dout2 0 15f

* setup and hold copy: one odd 1 around the falling edge of cycle 4 (6.65 ns)
Vclk3 clk3_source 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
Vclk3_b clk3_b_source 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
Rclk3 clk3_source clk3 50
Rclk3_b clk3_b_source clk3_b 50
Vodd3 odd3_source 0 pulse(0 {vdd} {6.65n - tsetup_odd - 25p} 50p 50p {tsetup_odd + thold_odd - 50p} 20n)
Rodd3 odd3_source d_odd3 50
X3 0 d_odd3 clk3 clk3_b dout3 vdd 0 ser2
* predriver din estimate
Cload3 dout3 0 15f

.control
set num_threads=1
compose even_bits values 1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1
compose odd_bits values 0 1 1 0 0 1 0 1 1 0 1 1 0 0 0 1

tran 2p 41.5n
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]

* even 1 and odd 0 (cycle 4), then even 0 and odd 1 (cycle 12)
meas tran even_high trig v(dout) val=half rise=1 td=5.9n targ v(dout) val=half fall=1 td=5.9n
meas tran odd_low trig v(dout) val=half fall=1 td=5.9n targ v(dout) val=half rise=1 td=6.6n
meas tran even_low trig v(dout) val=half fall=1 td=15.9n targ v(dout) val=half rise=1 td=15.9n
meas tran odd_high trig v(dout) val=half rise=1 td=15.9n targ v(dout) val=half fall=1 td=16.2n
let even_high_ps = even_high * 1e12
let odd_low_ps = odd_low * 1e12
let even_low_ps = even_low * 1e12
let odd_high_ps = odd_high * 1e12
let duty_error_ps = max(abs(even_high - odd_low), abs(odd_high - even_low)) * 1e12
let duty_error_ui = duty_error_ps / 625
echo "ser2_even_high_ps = $&even_high_ps"
echo "ser2_odd_low_ps = $&odd_low_ps"
echo "ser2_odd_high_ps = $&odd_high_ps"
echo "ser2_even_low_ps = $&even_low_ps"
echo "ser2_duty_error_ps = $&duty_error_ps"
echo "ser2_duty_error_ui = $&duty_error_ui"

* clk to dout, 50 % points at the cell pins
meas tran rise_to_rise trig v(clk) val=half rise=1 td=5.9n targ v(dout) val=half rise=1 td=5.9n
meas tran fall_to_fall trig v(clk) val=half fall=1 td=5.9n targ v(dout) val=half fall=1 td=5.9n
meas tran rise_to_fall trig v(clk) val=half rise=1 td=15.9n targ v(dout) val=half fall=1 td=15.9n
meas tran fall_to_rise trig v(clk) val=half fall=1 td=15.9n targ v(dout) val=half rise=1 td=15.9n
let clk_rise_dout_rise_ps = rise_to_rise * 1e12
let clk_fall_dout_fall_ps = fall_to_fall * 1e12
let clk_rise_dout_fall_ps = rise_to_fall * 1e12
let clk_fall_dout_rise_ps = fall_to_rise * 1e12
echo "ser2_clk_rise_dout_rise_ps = $&clk_rise_dout_rise_ps"
echo "ser2_clk_fall_dout_fall_ps = $&clk_fall_dout_fall_ps"
echo "ser2_clk_rise_dout_fall_ps = $&clk_rise_dout_fall_ps"
echo "ser2_clk_fall_dout_rise_ps = $&clk_fall_dout_rise_ps"
meas tran dout_rise trig v(dout) val={0.2*supply} rise=1 td=5.9n targ v(dout) val={0.8*supply} rise=1 td=5.9n
meas tran dout_fall trig v(dout) val={0.8*supply} fall=1 td=5.9n targ v(dout) val={0.2*supply} fall=1 td=5.9n
let dout_rise_ps = dout_rise * 1e12
let dout_fall_ps = dout_fall * 1e12
echo "ser2_dout_rise_20_80_ps = $&dout_rise_ps"
echo "ser2_dout_fall_80_20_ps = $&dout_fall_ps"

* mixed pattern, dout read 390 ps into each bit
let errors = 0
let bit = 0
repeat 16
  let even_time = 21.025n + bit * 1.25n + 390p
  let odd_time = even_time + 625p
  meas tran even_sample find v(dout) at=$&even_time
  meas tran odd_sample find v(dout) at=$&odd_time
  let errors = errors + abs((even_sample gt half) - even_bits[bit])
  let errors = errors + abs((odd_sample gt half) - odd_bits[bit])
  let bit = bit + 1
end
echo "ser2_bits = 32"
echo "ser2_errors = $&errors"

* clk to dout at every dout edge of the mixed pattern, spread over patterns
compose dout_bits values 1 0 1 1 0 1 1 0 0 0 0 1 1 0 0 1 1 1 1 0 1 1 0 1 0 0 1 0 0 0 1 1
let fastest = 1
let slowest = 0
let bit = 1
repeat 31
  let boundary = 21.025n + bit * 625p
  let search_from = boundary - 100p
  meas tran clock_edge when v(clk)=half cross=1 td=$&search_from
  if dout_bits[bit] > dout_bits[bit - 1]
    meas tran data_edge when v(dout)=half rise=1 td=$&boundary
    let fastest = min(fastest, data_edge - clock_edge)
    let slowest = max(slowest, data_edge - clock_edge)
  end
  if dout_bits[bit] < dout_bits[bit - 1]
    meas tran data_edge when v(dout)=half fall=1 td=$&boundary
    let fastest = min(fastest, data_edge - clock_edge)
    let slowest = max(slowest, data_edge - clock_edge)
  end
  let bit = bit + 1
end
let fastest_ps = fastest * 1e12
let slowest_ps = slowest * 1e12
echo "ser2_clk_dout_min_ps = $&fastest_ps"
echo "ser2_clk_dout_max_ps = $&slowest_ps"

* supply power over the mixed pattern
meas tran supply_current avg i(V1) from=21.025n to=41.025n
let power_uw = -supply_current * supply * 1e6
echo "ser2_power_uw = $&power_uw"

* ---------------------------------------------------------------- setup and hold
* Each copy's 1 is judged by three checks: dout high 375 ps after the edge,
* never below 90 % of vdd from 80 ps after its nominal edge to the end of the
* bit, and clk to dout no more than 10 ps slower than with 600 ps of setup
* and hold.  Each limit is found by bisection between 300 ps and -200 ps,
* good to about 2 ps, with the even and odd searches sharing the runs.
set half = "$&half"
set high_level = "$&supply"
tran 2p 7.5n
meas tran even_nominal trig v(clk2) val=$half rise=1 td=5.9n targ v(dout2) val=$half rise=1 td=5.9n
meas tran odd_nominal trig v(clk3) val=$half fall=1 td=6.5n targ v(dout3) val=$half rise=1 td=6.5n
let even_allowed = even_nominal + 10p
let odd_allowed = odd_nominal + 10p
let even_settled = 6.025n + even_nominal + 80p
let odd_settled = 6.65n + odd_nominal + 80p
set even_allowed = "$&even_allowed"
set odd_allowed = "$&odd_allowed"
set even_settled = "$&even_settled"
set odd_settled = "$&odd_settled"

* mode 1 moves the rising data edge (setup), mode 2 the falling one (hold)
foreach mode 1 2
  set even_pass = 300p
  set even_fail = -200p
  set odd_pass = 300p
  set odd_fail = -200p
  set step = 0
  while $step < 10
    if $step = 0
      let even_offset = $even_pass
      let odd_offset = $odd_pass
    end
    if $step = 1
      let even_offset = $even_fail
      let odd_offset = $odd_fail
    end
    if $step > 1
      let even_offset = ($even_pass + $even_fail) / 2
      let odd_offset = ($odd_pass + $odd_fail) / 2
    end
    set even_offset = "$&even_offset"
    set odd_offset = "$&odd_offset"
    if $mode = 1
      alterparam tsetup = $even_offset
      alterparam thold = 600p
      alterparam tsetup_odd = $odd_offset
      alterparam thold_odd = 600p
    else
      alterparam tsetup = 600p
      alterparam thold = $even_offset
      alterparam tsetup_odd = 600p
      alterparam thold_odd = $odd_offset
    end
    reset
    tran 2p 7.5n

    * even copy
    meas tran late_level find v(dout2) at=6.4n
    meas tran low_level min v(dout2) from=$even_settled to=6.62n
    let delay = 1
    if late_level gt 0.9 * $high_level
      meas tran delay trig v(clk2) val=$half rise=1 td=5.9n targ v(dout2) val=$half rise=1 td=5.9n
    end
    let even_good = (late_level gt 0.9 * $high_level) and (low_level gt 0.9 * $high_level) and (delay lt $even_allowed)

    * odd copy
    meas tran late_level find v(dout3) at=7.025n
    meas tran low_level min v(dout3) from=$odd_settled to=7.245n
    let delay = 1
    if late_level gt 0.9 * $high_level
      meas tran delay trig v(clk3) val=$half fall=1 td=6.5n targ v(dout3) val=$half rise=1 td=6.5n
    end
    let odd_good = (late_level gt 0.9 * $high_level) and (low_level gt 0.9 * $high_level) and (delay lt $odd_allowed)

    if $step = 0
      if even_good + odd_good < 2
        echo "ser2 setup and hold: bisection failed, no pass at 300 ps in mode $mode"
      end
    end
    if $step = 1
      if even_good + odd_good > 0
        echo "ser2 setup and hold: bisection failed, no fail at -200 ps in mode $mode"
      end
    end
    if $step > 1
      if even_good = 1
        set even_pass = $even_offset
      else
        set even_fail = $even_offset
      end
      if odd_good = 1
        set odd_pass = $odd_offset
      else
        set odd_fail = $odd_offset
      end
    end
    let step = $step + 1
    set step = "$&step"
  end
  let even_ps = $even_pass * 1e12
  let odd_ps = $odd_pass * 1e12
  if $mode = 1
    echo "ser2_even_setup_ps = $&even_ps"
    echo "ser2_odd_setup_ps = $&odd_ps"
  else
    echo "ser2_even_hold_ps = $&even_ps"
    echo "ser2_odd_hold_ps = $&odd_ps"
  end
end
.endc
.end
