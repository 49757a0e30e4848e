strongarm input capacitance and kickback
* ---------------------------------------------------------------------------
* strongarm_kick.sp: input capacitance and kickback of the StrongARM
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice

V1 vdd 0 {vdd}

* input capacitance, clock held low (reset) and high (evaluate)
Vreset_clk clk_low 0 0
Veval_clk clk_high 0 {vdd}
Vac_low inp_low 0 dc 1.25 ac 1
Vref_low inn_low 0 1.25
Vac_high inp_high 0 dc 1.25 ac 1
Vref_high inn_high 0 1.2475
Xreset inp_low inn_low clk_low outp_low outn_low vdd 0 slicer
Xeval inp_high inn_high clk_high outp_high outn_high vdd 0 slicer

* kickback: 800 MHz clock, a steady +2 mV difference through the
* amplifier's output resistance (estimate), nothing else on the inputs
Vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 575p 1.25n)
Rclk clk_src clk 100
Vhalf_p inp_src 0 1.251
Vhalf_n inn_src 0 1.249
Rsource_p inp_src inp 1.5k
Rsource_n inn_src inn 1.5k
Xdut inp inn clk outp outn vdd 0 slicer
Cload_p outp 0 5f
Cload_n outn 0 5f

.control
set num_threads=1
option klu

ac lin 1 1g 1g
let cin_reset = -imag(i(vac_low)) / (2 * pi * 1g) * 1e15
let cin_eval = -imag(i(vac_high)) / (2 * pi * 1g) * 1e15
echo "input_cap_ff_reset = $&cin_reset"
echo "input_cap_ff_evaluate = $&cin_eval"

* charge drawn from the clock driver over one rising edge, as a capacitance
tran 1p 6.25n
linearize
let step = 1p
let vsupply = v(vdd)[100]
let edge_first = floor(1.8n / step)
let edge_last = floor(2.1n / step)
let clock_cap = -mean(i(vclk)[edge_first,edge_last]) * 300p / vsupply * 1e15
echo "clock_cap_ff = $&clock_cap"

let first = floor(1.25n / step)
let last = floor(6.25n / step)

* kickback at the inputs over four cycles, and what is left at the edges
let difference = (v(inp)[first,last] - v(inn)[first,last]) - 2m
let common = (v(inp)[first,last] + v(inn)[first,last]) / 2 - 1.25
let kick_diff = vecmax(abs(difference)) * 1e3
let kick_common = vecmax(abs(common)) * 1e3
let residual = 0
let k = 1
while k < 5
  let at = floor((0.625n + k * 1.25n) / step + 0.5)
  let left = abs((v(inp)[at] - v(inn)[at]) - 2m)
  if left gt residual
    let residual = left
  end
  let k = k + 1
end
let residual_mv = residual * 1e3
echo "kick_diff_peak_mv = $&kick_diff"
echo "kick_common_peak_mv = $&kick_common"
echo "kick_diff_at_edge_mv = $&residual_mv"
.endc

.end
