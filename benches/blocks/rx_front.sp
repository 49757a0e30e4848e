rx_front testbench
* ---------------------------------------------------------------------------
* rx_front.sp: pad to slicer inputs, AC and 1.6 Gb/s response
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

* POD levels with 40 ohm termination, ref at mid-eye in the attenuated domain
.param hi={vdd} lo={0.5*vdd} ac_mode=0
.param ref_level={(0.549*0.75+0.337)*vdd}

* supplies
Vdd_att  vdd_att 0 {vdd}
Vdd_amp  vdd_amp 0 {vdd}
Vdd      vdd     0 {vdd}
Ven      en_src  0 {vdd}
Ren      en_src  en 1k

* pad: bits 00001111110000001000011010100111 from 1 ns, 625 ps UI,
* 100 ps edges, through the line and termination (about 22 ohm)
Vpad pad_src 0 ac 1 pwl(0p {lo} 3450p {lo} 3550p {hi} 7200p {hi} 7300p {lo}
+ 10950p {lo} 11050p {hi} 11575p {hi} 11675p {lo} 14075p {lo} 14175p {hi}
+ 15325p {hi} 15425p {lo} 15950p {lo} 16050p {hi} 16575p {hi} 16675p {lo}
+ 17200p {lo} 17300p {hi} 17825p {hi} 17925p {lo} 19075p {lo} 19175p {hi})
Rpad pad_src pad 22
* The pad cell's ESD diodes stall the transient near zero bias (timestep too
* small at every corner), so its 200 fF stands in as a capacitor estimate.
Cpad pad 0 200f

* reference from the DAC (about 1 k and 2 pF)
Vref ref_src 0 {ref_level}
Rref ref_src ref 1k
Cref ref 0 2p

Xatt pad en out vdd_att 0 rx_atten
Xamp out ref en outp outn vdd_amp 0 rx_amp

* slicers: even on clk, odd on clk_b, sampling 150 ps after each bit centre;
* the monitor runs from an unrelated 300 MHz clock
Vclk   clk_src   0 pulse({ac_mode*vdd} {vdd} 1437.5p 50p 50p 575p 1250p)
Vclk_b clk_b_src 0 pulse(0 {vdd} 2062.5p 50p 50p 575p 1250p)
Vmon   mon_src   0 pulse({ac_mode*vdd} {vdd} 1100p 50p 50p 1617p 3333p)
Rclk   clk_src   clk   50
Rclk_b clk_b_src clk_b 50
Rmon   mon_src   mclk  50
Xeven    outp outn clk   even_p even_n vdd 0 slicer
Xodd     outp outn clk_b odd_p  odd_n  vdd 0 slicer
Xmonitor outp outn mclk  mon_p  mon_n  vdd 0 slicer
Cw_outp outp 0 {amp_out_wire}
Cw_outn outn 0 {amp_out_wire}

.control
set num_threads=1

* 1.6 Gb/s transient
tran 2p 22n
let tend = time[length(time)-1]
if tend < 21.9e-9
  echo tran_complete = 0
else
  echo tran_complete = 1
end
let vs = v(vdd)
let vsup = vs[0]
let vdiff = v(outp) - v(outn)
let vpadmid = 0.75*vsup

meas tran settled_low find vdiff at=3.4n
meas tran settled_high find vdiff at=7.1n
let swing = settled_high - settled_low
let l20 = settled_low + 0.2*swing
let l80 = settled_low + 0.8*swing
let t20 = 0
let t80 = 0
let tpad = 0
let tout = 0
meas tran t20 when vdiff=l20 rise=1 from=3.4n
meas tran t80 when vdiff=l80 rise=1 from=3.4n
meas tran tpad when v(pad)=vpadmid rise=1 from=3.4n
meas tran tout when vdiff=0 rise=1 from=3.4n
let rise_20_80 = t80 - t20
let delay = tout - tpad
meas tran pulse_peak max vdiff from=11.0n to=12.3n
let pulse_ratio = (pulse_peak - settled_low)/swing
echo diff_low_v = $&settled_low
echo diff_high_v = $&settled_high
echo diff_rise_20_80_s = $&rise_20_80
echo pad_to_out_delay_s = $&delay
echo isolated_bit_ratio = $&pulse_ratio

* slicer decisions, read 450 ps after each sampling edge
compose bits values 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 1 1 0 1 0 1 0 0 1 1 1
let errors = 0
let n = 0
while n < 32
  let ts = 1.4625e-9 + n*0.625e-9 + 0.45e-9
  let decision = -100
  if n % 2 = 0
    meas tran decision find v(even_p) at=$&ts
  else
    meas tran decision find v(odd_p) at=$&ts
  end
  let got = decision > vsup/2
  if decision < -50
    let errors = errors + 1
  else
    if got <> bits[n]
      let errors = errors + 1
    end
  end
  let n = n + 1
end
echo slicer_bits = 32
echo slicer_errors = $&errors

meas tran iatt avg i(vdd_att) from=1n to=21n
meas tran iamp avg i(vdd_amp) from=1n to=21n
let att_a = -iatt
let amp_a = -iamp
let energy = (att_a + amp_a)*vsup/1.6e9
echo atten_supply_a = $&att_a
echo amp_supply_a = $&amp_a
echo front_energy_j_per_bit = $&energy

* AC from the pad to the slicer inputs, even and monitor slicers evaluating
set bw_low = 1e30
set gain_low = 1e9
foreach p 0.5 0.75 1.0
  alterparam ac_mode = 1
  alterparam lo = $p*vdd
  alterparam hi = $p*vdd
  alterparam ref_level = (0.549*$p+0.337)*vdd
  reset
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
  echo pad_level = $p
  echo front_gain = $&g0
  echo front_bw_hz = $&fcut
  if fcut < $bw_low
    set bw_low = "$&fcut"
  end
  if g0 < $gain_low
    set gain_low = "$&g0"
  end
end
echo front_gain_min = $gain_low
echo front_bw_min_hz = $bw_low
.endc
.end
