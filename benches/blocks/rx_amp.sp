rx_amp block testbench
* ---------------------------------------------------------------------------
* rx_amp.sp: amplifier gain, bandwidth and output level across input CM
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param cmf=0.6 enable=1

* supplies
Vdd_amp  vdd_amp 0 {vdd}
Vdd      vdd     0 {vdd}
Ven      en_src  0 {enable*vdd}
Ren      en_src  en 1k

* input from a 50 ohm source, ref from the DAC (about 1 k and 2 pF)
Vin      in_src  0 dc {cmf*vdd} ac 1
Rin      in_src  in 50
Vref     ref_src 0 dc {cmf*vdd}
Rref     ref_src ref 1k
Cref     ref 0 2p

Xamp in ref en outp outn vdd_amp 0 rx_amp

* next stage: three slicers on each output.  Even and odd slicers evaluate
* in alternate half periods, so one clock is held high and one low; the
* monitor is held high as its clock is free-running.
Vclk   clk   0 {vdd}
Vclk_b clk_b 0 0
Xeven    outp outn clk   even_p even_n vdd 0 strongarm
Xodd     outp outn clk_b odd_p  odd_n  vdd 0 strongarm
Xmonitor outp outn clk   mon_p  mon_n  vdd 0 strongarm
Cw_outp outp 0 10f
Cw_outn outn 0 10f

.control
set num_threads=1

* gain and bandwidth across the common mode
set gain_low = 1e9
set bw_low = 1e30
set cm_low = 10
set cm_high = 0
foreach c 0.42 0.5 0.6 0.7 0.8 0.9 0.94
  alterparam cmf = $c
  reset
  op
  let ocm = (v(outp)+v(outn))/2
  let itail = -i(vdd_amp)
  let vtail = v(xamp.tail)
  set ocmv = "$&ocm"
  set itv = "$&itail"
  set vtv = "$&vtail"
  ac dec 40 1e6 2e10
  let g = mag(v(outp)-v(outn))
  let g0 = g[0]
  let n = length(g)
  let k = 1
  let fcut = real(frequency[n-1])
  let done = 0
  while k < n
    if done = 0
      if g[k] < g0/sqrt(2)
        let f1 = real(frequency[k-1])
        let f2 = real(frequency[k])
        let a1 = g[k-1]
        let a2 = g[k]
        let fcut = f1*exp(ln(f2/f1)*(a1-g0/sqrt(2))/(a1-a2))
        let done = 1
      end
    end
    let k = k + 1
  end
  echo cm = $c
  echo gain = $&g0
  echo bw_hz = $&fcut
  echo out_cm = $ocmv
  echo supply_a = $itv
  echo tail_v = $vtv
  if g0 < $gain_low
    set gain_low = "$&g0"
  end
  if fcut < $bw_low
    set bw_low = "$&fcut"
  end
  if $ocmv < $cm_low
    set cm_low = $ocmv
  end
  if $ocmv > $cm_high
    set cm_high = $ocmv
  end
end
echo gain_min = $gain_low
echo bw_min_hz = $bw_low
echo out_cm_min = $cm_low
echo out_cm_max = $cm_high

* disabled
alterparam enable = 0
alterparam cmf = 0.6
reset
op
let ioff = -i(vdd_amp)
let voff = v(outp)
echo supply_off_a = $&ioff
echo outp_off = $&voff
.endc
.end
