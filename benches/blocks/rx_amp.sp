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
Xeven    outp outn clk   even_p even_n vdd 0 slicer
Xodd     outp outn clk_b odd_p  odd_n  vdd 0 slicer
Xmonitor outp outn clk   mon_p  mon_n  vdd 0 slicer

* wire to the three slicers, the floorplan estimate of note 3.18 of the
* design notes less what the extracted cells already hold.  Each point is
* run again at 40 fF, the bound for the drawn wiring.
Cw_outp outp 0 {amp_out_wire}
Cw_outn outn 0 {amp_out_wire}

.control
set num_threads=1

* worst figures, index 0 with the estimated wire and 1 at 40 fF.  They sit
* in the const plot, which every later analysis can still update.
setplot const
let wires = vector(2)
let wires[0] = @cw_outp[capacitance]
let wires[1] = 40e-15
let gain_low = 1e9
let ocm_low = 10
let ocm_high = 0
let bw_low = 0*vector(2) + 1e30
let g800_low = 0*vector(2) + 1e9
let g800_cm = vector(2)
let g800_wide_low = 0*vector(2) + 1e9

* gain, bandwidth and gain at 0.8 GHz across the common mode
foreach c 0.42 0.45 0.5 0.6 0.7 0.8 0.9 0.94
  alterparam cmf = $c
  reset
  op
  let ocm = (v(outp)+v(outn))/2
  let isupply = -i(vdd_amp)
  let vtail = v(xamp.tail)
  echo at_cm = $c
  echo at_cm_out_cm = $&ocm
  echo at_cm_supply_a = $&isupply
  echo at_cm_tail_v = $&vtail
  if ocm < ocm_low
    let ocm_low[0] = ocm
  end
  if ocm > ocm_high
    let ocm_high[0] = ocm
  end

  foreach j 0 1
    let wire = wires[$j]
    alter cw_outp = $&wire
    alter cw_outn = $&wire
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

    * 0.8 GHz lies between two points of the 40-a-decade sweep
    let k = floor(40*log10(800))
    let g800 = g[k] + (g[k+1]-g[k])*(40*log10(800)-k)
    if $j = 0
      echo at_cm_gain = $&g0
      echo at_cm_bw_hz = $&fcut
      echo at_cm_gain_800mhz = $&g800
    else
      echo at_cm_bw_40f_hz = $&fcut
      echo at_cm_gain_800mhz_40f = $&g800
    end

    if g0 < gain_low
      let gain_low[0] = g0
    end
    if fcut < bw_low[$j]
      let bw_low[$j] = fcut
    end
    if g800 < g800_wide_low[$j]
      let g800_wide_low[$j] = g800
    end
    if $c ge 0.45 and $c le 0.9 and g800 lt g800_low[$j]
      let g800_low[$j] = g800
      let g800_cm[$j] = $c
    end
  end
end

* worst over the common mode, 0.45 to 0.90 VDD, and wide, 0.42 to 0.94 VDD
setplot const
let wire_f = wires[0]
let bw_min = bw_low[0]
let bw_min_40f = bw_low[1]
let g800_min = g800_low[0]
let g800_min_cm = g800_cm[0]
let g800_min_40f = g800_low[1]
let g800_min_40f_cm = g800_cm[1]
let g800_wide_min = g800_wide_low[0]
let g800_wide_min_40f = g800_wide_low[1]
echo output_wire_f = $&wire_f
echo dc_gain = $&gain_low
echo bw_min_hz = $&bw_min
echo bw_min_40f_hz = $&bw_min_40f
echo gain_800mhz = $&g800_min
echo gain_800mhz_cm = $&g800_min_cm
echo gain_800mhz_40f = $&g800_min_40f
echo gain_800mhz_40f_cm = $&g800_min_40f_cm
echo gain_800mhz_wide = $&g800_wide_min
echo gain_800mhz_wide_40f = $&g800_wide_min_40f
echo out_cm_min = $&ocm_low
echo out_cm_max = $&ocm_high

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
