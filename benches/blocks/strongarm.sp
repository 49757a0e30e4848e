strongarm decision time, polarity, hold and energy
* ---------------------------------------------------------------------------
* strongarm.sp: decision time, polarity, hold and energy of the StrongARM
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

* supply and clock, edges as from the strobe delay line
V1 vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
Rclk clk_src clk 100

* input pattern
* Each side carries half the difference around the common mode, and the
* step lands 25 ps after the falling clock edge, during reset.
* cycle    0   1   2  3  4  5   6  7   8  9 10 11 12  13 14 15 16
* mV     +50 -50  +5 -5 +1 -1 +50 -5 +50 -1 +1 +5 +1 -50 -1 -5 -1
Vcm cm 0 1.25
Vhalf_p inp_src cm pwl(0 25m 1.3n 25m 1.32n -25m 2.55n -25m 2.57n 2.5m 3.8n 2.5m 3.82n -2.5m
+ 5.05n -2.5m 5.07n 0.5m 6.3n 0.5m 6.32n -0.5m 7.55n -0.5m 7.57n 25m 8.8n 25m 8.82n -2.5m
+ 10.05n -2.5m 10.07n 25m 11.3n 25m 11.32n -0.5m 12.55n -0.5m 12.57n 0.5m 13.8n 0.5m 13.82n 2.5m
+ 15.05n 2.5m 15.07n 0.5m 16.3n 0.5m 16.32n -25m 17.55n -25m 17.57n -0.5m 18.8n -0.5m 18.82n -2.5m
+ 20.05n -2.5m 20.07n -0.5m)
Vhalf_n inn_src cm pwl(0 -25m 1.3n -25m 1.32n 25m 2.55n 25m 2.57n -2.5m 3.8n -2.5m 3.82n 2.5m
+ 5.05n 2.5m 5.07n -0.5m 6.3n -0.5m 6.32n 0.5m 7.55n 0.5m 7.57n -25m 8.8n -25m 8.82n 2.5m
+ 10.05n 2.5m 10.07n -25m 11.3n -25m 11.32n 0.5m 12.55n 0.5m 12.57n -0.5m 13.8n -0.5m 13.82n -2.5m
+ 15.05n -2.5m 15.07n -0.5m 16.3n -0.5m 16.32n 25m 17.55n 25m 17.57n 0.5m 18.8n 0.5m 18.82n 2.5m
+ 20.05n 2.5m 20.07n 0.5m)

* output resistance of the amplifier (estimate: 1.2 GHz into three slicers)
Rsource_p inp_src inp 1.5k
Rsource_n inn_src inn 1.5k

* device under test, loaded by a retiming flip-flop input and its wire (estimate)
Xdut inp inn clk outp outn vdd 0 slicer
Cload_p outp 0 5f
Cload_n outn 0 5f

.control
set num_threads=1
option klu

* cycle table
* Decision times come from counting samples of the linearized waveform in a
* window after each clock edge, so no measure can fail and keep a stale value.
define larger(a, b) ((a + b + abs(a - b)) / 2)
define count(x) (mean(x) * length(x))
let step = 1p
let period = 1.25n
let edge0 = 0.625n
* compose reads "1 -1" as a subtraction, so the polarity is 1 for inp > inn, else 0
compose high values 1 0 1 0 1 0 1 0 1 0 1 1 1 0 0 0 0
compose size values 50 50 5 5 1 1 50 5 50 1 1 5 1 50 1 5 1
let window = 600

* common modes: the ZQ comparator's 0.86 and 0.95 V, the amplifier's outputs
* from 1.26 V (its lowest) up, and 0.8 V below both
foreach cm 0.8 0.86 0.95 1.1 1.26 1.5
  alter vcm dc = $cm
  tran 1p 21.6n
  linearize
  let vsupply = v(vdd)[1000]
  let half = vsupply / 2
  let worst50 = 0
  let worst5 = 0
  let worst1 = 0
  let latch5 = 0
  let wrong = 0

* decision time: clock edge to the later of outp and outn crossing half supply
  let k = 0
  while k < 11
    let first = floor((edge0 + k * period) / step + 0.5)
    let last = first + window
    let outp_part = v(outp)[first,last]
    let outn_part = v(outn)[first,last]
    let setb_part = v(xdut.set_b)[first,last]
    let resetb_part = v(xdut.reset_b)[first,last]
    let expect_high = high[k]
    if expect_high gt 0.5
      let t_outp = count(outp_part lt half)
      let t_outn = count(outn_part gt half)
      let t_latch = count(setb_part gt half)
    else
      let t_outp = count(outp_part gt half)
      let t_outn = count(outn_part lt half)
      let t_latch = count(resetb_part gt half)
    end
    let delay = larger(t_outp, t_outn)
    if delay ge window
      let wrong = wrong + 1
    end
    let this_size = size[k]
    if this_size eq 50
      let worst50 = larger(worst50, delay)
    end
    if this_size eq 5
      let worst5 = larger(worst5, delay)
      let latch5 = larger(latch5, t_latch)
    end
    if this_size eq 1
      let worst1 = larger(worst1, delay)
    end
    let k = k + 1
  end

* polarity and hold: both outputs 30 ps before every rising edge
  let k = 1
  while k < 17
    let at = floor((edge0 + k * period - 30p) / step + 0.5)
    let vp = v(outp)[at]
    let vn = v(outn)[at]
    let expect_high = high[k - 1]
    if expect_high gt 0.5
      if (vp lt 0.9 * vsupply) | (vn gt 0.1 * vsupply)
        let wrong = wrong + 1
      end
    else
      if (vn lt 0.9 * vsupply) | (vp gt 0.1 * vsupply)
        let wrong = wrong + 1
      end
    end
    let k = k + 1
  end

* largest disturbance of a held output while a decision repeats
* (cycles 10 to 12 high, 13 to 16 low)
  let first = floor(13.8n / step)
  let last = floor(16.9n / step)
  let bump = larger(vsupply - vecmin(v(outp)[first,last]), vecmax(v(outn)[first,last]))
  let first = floor(17.6n / step)
  let last = floor(21.5n / step)
  let bump = larger(bump, larger(vsupply - vecmin(v(outn)[first,last]), vecmax(v(outp)[first,last])))

* supply energy per decision over the ten toggling cycles
  let first = floor(0.625n / step)
  let last = floor(13.125n / step)
  let energy = -mean(i(v1)[first,last]) * vsupply * period

  if $cm eq 0.8
    set tag = cm080
  end
  if $cm eq 0.86
    set tag = cm086
    echo "resolve_zq_ps = $&worst5"
  end
  if $cm eq 0.95
    set tag = cm095
  end
  if $cm eq 1.1
    set tag = cm110
  end
  if $cm eq 1.26
    set tag = cm126
    echo "resolve_ps = $&worst5"
  end
  if $cm eq 1.5
    set tag = cm150
  end
  let bump_mv = bump * 1e3
  let energy_fj = energy * 1e15
  echo "decision_ps_50mv_$tag = $&worst50"
  echo "decision_ps_5mv_$tag = $&worst5"
  echo "decision_ps_1mv_$tag = $&worst1"
  echo "latch_ps_5mv_$tag = $&latch5"
  echo "wrong_decisions_$tag = $&wrong"
  echo "hold_bump_mv_$tag = $&bump_mv"
  echo "supply_energy_fj_$tag = $&energy_fj"
  destroy all
end
.endc

.end
