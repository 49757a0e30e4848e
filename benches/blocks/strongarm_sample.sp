strongarm input offset of one mismatch sample
* ---------------------------------------------------------------------------
* strongarm_sample.sp: input offset of one StrongARM sample
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* Mismatch comes from the header: signoff draws one sample a run from its
* seed.  Outside signoff the header is nominal and the offset is systematic.

* supply and clock
V1 vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
Rclk clk_src clk 20

* input ramp
* The difference rises from -25 to +25 mV over 50 cycles and falls back over
* 50 more, 1 mV a cycle, around a 1.25 V common mode.
Vramp_p inp_src 0 pwl(0 1.2375 0.9n 1.2375 63.4n 1.2625 125.9n 1.2375)
Vramp_n inn_src 0 pwl(0 1.2625 0.9n 1.2625 63.4n 1.2375 125.9n 1.2625)

* through the amplifier's output resistance (estimate), loaded by a retiming
* flip-flop input (estimate)
Rp inp_src inp 1.5k
Rn inn_src inn 1.5k
Xdut inp inn clk outp outn vdd 0 slicer
Cp outp 0 5f
Cn outn 0 5f

.control
set num_threads=1
option klu
tran 5p 125.9n 0 20p
linearize

* trip points
* The share of each ramp spent with outp high gives the cycle of the trip,
* so no measure can fail.  The offset is the mean of the rising and falling
* trips, and their difference is the hysteresis.
let step = 5p
let rise_first = floor(0.9n / step)
let rise_last = floor(63.4n / step)
let fall_last = floor(125.9n / step)
let half = v(vdd)[100] / 2
let high_rising = mean(v(outp)[rise_first,rise_last] gt half)
let high_falling = mean(v(outp)[rise_last,fall_last] gt half)
let trip_up = -25m + 50m * (1 - high_rising)
let trip_down = 25m - 50m * high_falling
let out_of_range = (high_rising lt 0.02) | (high_rising gt 0.98) | (high_falling lt 0.02) | (high_falling gt 0.98)
let offset_mv = (trip_up + trip_down) / 2 * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3

* A trip outside the ramp gives no figure, so the row fails.
if out_of_range
  echo "the trip lies outside the ramp of +-25 mV"
else
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc

.end
