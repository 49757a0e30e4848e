strongarm input offset over mismatch samples
* ---------------------------------------------------------------------------
* strongarm_offset.sp: input offset of the StrongARM over mismatch samples
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* Mismatch is switched on after the header.  The header's own .option seed
* is the first one read, and ngspice keeps the first, so a later seed option
* changes nothing.  Each instance below draws its own devices instead, and
* the twenty instances are the twenty samples.
.param MC_MM_SWITCH=1

* supply and clock
V1 vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
Rclk clk_src clk 20

* input ramp
* The difference rises from -25 to +25 mV over 50 cycles and falls back over
* 50 more, 1 mV a cycle, around a 1.25 V common mode.
Vramp_p inp_src 0 pwl(0 1.2375 0.9n 1.2375 63.4n 1.2625 125.9n 1.2375)
Vramp_n inn_src 0 pwl(0 1.2625 0.9n 1.2625 63.4n 1.2375 125.9n 1.2625)

* samples, each through the amplifier's output resistance (estimate) and
* loaded by a retiming flip-flop input (estimate)
Rp0 inp_src inp0 1.5k
Rn0 inn_src inn0 1.5k
Xsample0 inp0 inn0 clk outp0 outn0 vdd 0 slicer
Cp0 outp0 0 5f
Cn0 outn0 0 5f
Rp1 inp_src inp1 1.5k
Rn1 inn_src inn1 1.5k
Xsample1 inp1 inn1 clk outp1 outn1 vdd 0 slicer
Cp1 outp1 0 5f
Cn1 outn1 0 5f
Rp2 inp_src inp2 1.5k
Rn2 inn_src inn2 1.5k
Xsample2 inp2 inn2 clk outp2 outn2 vdd 0 slicer
Cp2 outp2 0 5f
Cn2 outn2 0 5f
Rp3 inp_src inp3 1.5k
Rn3 inn_src inn3 1.5k
Xsample3 inp3 inn3 clk outp3 outn3 vdd 0 slicer
Cp3 outp3 0 5f
Cn3 outn3 0 5f
Rp4 inp_src inp4 1.5k
Rn4 inn_src inn4 1.5k
Xsample4 inp4 inn4 clk outp4 outn4 vdd 0 slicer
Cp4 outp4 0 5f
Cn4 outn4 0 5f
Rp5 inp_src inp5 1.5k
Rn5 inn_src inn5 1.5k
Xsample5 inp5 inn5 clk outp5 outn5 vdd 0 slicer
Cp5 outp5 0 5f
Cn5 outn5 0 5f
Rp6 inp_src inp6 1.5k
Rn6 inn_src inn6 1.5k
Xsample6 inp6 inn6 clk outp6 outn6 vdd 0 slicer
Cp6 outp6 0 5f
Cn6 outn6 0 5f
Rp7 inp_src inp7 1.5k
Rn7 inn_src inn7 1.5k
Xsample7 inp7 inn7 clk outp7 outn7 vdd 0 slicer
Cp7 outp7 0 5f
Cn7 outn7 0 5f
Rp8 inp_src inp8 1.5k
Rn8 inn_src inn8 1.5k
Xsample8 inp8 inn8 clk outp8 outn8 vdd 0 slicer
Cp8 outp8 0 5f
Cn8 outn8 0 5f
Rp9 inp_src inp9 1.5k
Rn9 inn_src inn9 1.5k
Xsample9 inp9 inn9 clk outp9 outn9 vdd 0 slicer
Cp9 outp9 0 5f
Cn9 outn9 0 5f
Rp10 inp_src inp10 1.5k
Rn10 inn_src inn10 1.5k
Xsample10 inp10 inn10 clk outp10 outn10 vdd 0 slicer
Cp10 outp10 0 5f
Cn10 outn10 0 5f
Rp11 inp_src inp11 1.5k
Rn11 inn_src inn11 1.5k
Xsample11 inp11 inn11 clk outp11 outn11 vdd 0 slicer
Cp11 outp11 0 5f
Cn11 outn11 0 5f
Rp12 inp_src inp12 1.5k
Rn12 inn_src inn12 1.5k
Xsample12 inp12 inn12 clk outp12 outn12 vdd 0 slicer
Cp12 outp12 0 5f
Cn12 outn12 0 5f
Rp13 inp_src inp13 1.5k
Rn13 inn_src inn13 1.5k
Xsample13 inp13 inn13 clk outp13 outn13 vdd 0 slicer
Cp13 outp13 0 5f
Cn13 outn13 0 5f
Rp14 inp_src inp14 1.5k
Rn14 inn_src inn14 1.5k
Xsample14 inp14 inn14 clk outp14 outn14 vdd 0 slicer
Cp14 outp14 0 5f
Cn14 outn14 0 5f
Rp15 inp_src inp15 1.5k
Rn15 inn_src inn15 1.5k
Xsample15 inp15 inn15 clk outp15 outn15 vdd 0 slicer
Cp15 outp15 0 5f
Cn15 outn15 0 5f
Rp16 inp_src inp16 1.5k
Rn16 inn_src inn16 1.5k
Xsample16 inp16 inn16 clk outp16 outn16 vdd 0 slicer
Cp16 outp16 0 5f
Cn16 outn16 0 5f
Rp17 inp_src inp17 1.5k
Rn17 inn_src inn17 1.5k
Xsample17 inp17 inn17 clk outp17 outn17 vdd 0 slicer
Cp17 outp17 0 5f
Cn17 outn17 0 5f
Rp18 inp_src inp18 1.5k
Rn18 inn_src inn18 1.5k
Xsample18 inp18 inn18 clk outp18 outn18 vdd 0 slicer
Cp18 outp18 0 5f
Cn18 outn18 0 5f
Rp19 inp_src inp19 1.5k
Rn19 inn_src inn19 1.5k
Xsample19 inp19 inn19 clk outp19 outn19 vdd 0 slicer
Cp19 outp19 0 5f
Cn19 outn19 0 5f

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
let fall_first = rise_last
let fall_last = floor(125.9n / step)
let vsupply = v(vdd)[100]
let half = vsupply / 2
let offsets = vector(20)
let hystereses = vector(20)
let out_of_range = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let rising = v(outp$index)[rise_first,rise_last]
  let falling = v(outp$index)[fall_first,fall_last]
  let high_rising = mean(rising gt half)
  let high_falling = mean(falling gt half)
  let trip_up = -25m + 50m * (1 - high_rising)
  let trip_down = 25m - 50m * high_falling
  if (high_rising lt 0.02) | (high_rising gt 0.98) | (high_falling lt 0.02) | (high_falling gt 0.98)
    let out_of_range = out_of_range + 1
  end
  let offsets[$index] = (trip_up + trip_down) / 2
  let hystereses[$index] = trip_up - trip_down
  let sample_mv = offsets[$index] * 1e3
  echo "offset_mv_sample$index = $&sample_mv"
end

let mean_mv = mean(offsets) * 1e3
let sigma_mv = sqrt(mean((offsets - mean(offsets)) * (offsets - mean(offsets))) * 20 / 19) * 1e3
let hysteresis_mv = mean(hystereses) * 1e3
let worst_mv = vecmax(abs(offsets)) * 1e3
echo "offset_mean_mv = $&mean_mv"
echo "offset_sigma_mv = $&sigma_mv"
echo "offset_worst_mv = $&worst_mv"
echo "hysteresis_mean_mv = $&hysteresis_mv"
echo "samples_out_of_range = $&out_of_range"
.endc

.end
