rx_atten block testbench
* ---------------------------------------------------------------------------
* rx_atten.sp: attenuator transfer, input resistance and bandwidth
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param padf=0.75 enable=1

* supplies, the attenuator on its own
Vdd_att  vdd_att 0 {vdd}
Vdd      vdd     0 {vdd}
Ven      en_src  0 {enable*vdd}
Ren      en_src  en 1k

* pad driven by the line and termination, about 22 ohm (50 ohm || 40 ohm)
Vpad     pad_src 0 dc {padf*vdd} ac 1
Rpad     pad_src pad 22
Xpad     pad vdd 0 pad

Vsense   pad pad_att 0
Xatt pad_att en out vdd_att 0 rx_atten

* next stage: the amplifier, ref from the DAC (about 1 k and 2 pF) at mid-eye
Vref     ref_src 0 dc {(0.549*padf+0.337)*vdd}
Rref     ref_src ref 1k
Cref     ref 0 2p
Xamp out ref en outp outn vdd 0 rx_amp
Vclk   clk   0 {vdd}
Vclk_b clk_b 0 0
Xeven    outp outn clk   even_p even_n vdd 0 slicer
Xodd     outp outn clk_b odd_p  odd_n  vdd 0 slicer
Xmonitor outp outn clk   mon_p  mon_n  vdd 0 slicer
Cw_outp outp 0 {amp_out_wire}
Cw_outn outn 0 {amp_out_wire}

.control
set num_threads=1

* transfer at the POD levels
alterparam padf = 0.25
reset
op
let o = v(out)/v(vdd)
let ip = -i(vpad)
let is = -i(vdd_att)
set out_low = "$&o"
set pad_low_a = "$&ip"
set sup_low = "$&is"
alterparam padf = 1.0
reset
op
let o = v(out)/v(vdd)
let ip = -i(vpad)
let is = -i(vdd_att)
let vs = v(vdd)
set out_high = "$&o"
set pad_high_a = "$&ip"
set sup_high = "$&is"
set vsup = "$&vs"
let slope = ($out_high - $out_low)/0.75
let offset = $out_low - 0.25*slope
let rin = 0.75*$vsup/($pad_high_a - $pad_low_a)
echo out_at_pad_0p25 = $out_low
echo out_at_pad_1p00 = $out_high
echo atten_gain = $&slope
echo atten_offset = $&offset
echo rin_ohm = $&rin
echo supply_a_pad_low = $sup_low
echo supply_a_pad_high = $sup_high

* disabled
alterparam enable = 0
alterparam padf = 0.5
reset
op
let is = -i(vdd_att)
let ip = -i(vpad)
echo supply_off_a = $&is
echo pad_off_a = $&ip
alterparam enable = 1

* bandwidth at low, mid and high pad levels
set bw_low = 1e30
set flat_low = 0
foreach p 0.25 0.75 1.0
  alterparam padf = $p
  reset
  ac dec 40 1e6 4e10
  let g = mag(v(out))
  let g0 = g[0]
  let n = length(g)
  let k = 1
  let fcut = real(frequency[n-1])
  let done = 0
  let dev = 0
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
    if real(frequency[k]) < 8e9
      let d = abs(20*log10(g[k]/g0))
      if d > dev
        let dev = d
      end
    end
    let k = k + 1
  end
  let cpad = imag(i(vsense)/v(pad))/(2*pi*frequency)
  meas ac cload find cpad at=8e8
  echo pad_level = $p
  echo pad_load_f_at_800mhz = $&cload
  echo atten_bw_hz = $&fcut
  echo atten_flatness_db_to_8ghz = $&dev
  if fcut < $bw_low
    set bw_low = "$&fcut"
  end
  if dev > $flat_low
    set flat_low = "$&dev"
  end
end
echo atten_bw_min_hz = $bw_low
echo atten_flatness_worst_db = $flat_low
.endc
.end
