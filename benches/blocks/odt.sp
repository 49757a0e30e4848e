odt leg resistance, trim range and pad load
* ---------------------------------------------------------------------------
* odt.sp: termination resistance across pad voltage, legs and trim
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

V1 vdd 0 {vdd}
V2 vss 0 0
Vbias src 0 dc 0.9 ac 1
Rsource src pad 50
Ven2 en2 0 0
Ven1 en1 0 {vdd}
Ven0 en0 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
X1 pad en2 en1 en0 trim3 trim2 trim1 trim0 vdd vss odt

* lone kit resistors for the head check
Vlarge large 0 1
Xlarge large 0 sky130_fd_pr__res_generic_po W=4 L=9.15 m=1
Vsmall small 0 1
Xsmall small 0 sky130_fd_pr__res_generic_po W=1 L=1 m=1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* resistor alone against the sheet value
let large = 1 / (-i(Vlarge))
let small = 1 / (-i(Vsmall))
echo "odt_res_base_alone_ohm = $&large"
echo "odt_res_square_alone_ohm = $&small"

* one leg over the trim codes at half supply
let bias = $supply / 2
alter Vbias dc = $&bias
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value / 8)
  let bit2 = floor(value / 4) - 2 * bit3
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit0 = value - 2 * floor(value / 2)
  let level = bit3 * $supply
  alter Vtrim3 dc = $&level
  let level = bit2 * $supply
  alter Vtrim2 dc = $&level
  let level = bit1 * $supply
  alter Vtrim1 dc = $&level
  let level = bit0 * $supply
  alter Vtrim0 dc = $&level
  op
  let current = (v(src) - v(pad)) / 50
  let ohms = (v(pad) - v(vdd)) / current
  echo "odt_leg_code{$code}_ohm = $&ohms"
end

* one, two and three legs at code 8
alter Vtrim3 dc = $supply
alter Vtrim2 dc = 0
alter Vtrim1 dc = 0
alter Vtrim0 dc = 0
foreach legs 1 2 3
  if $legs = 2
    alter Ven1 dc = 0
  end
  if $legs = 3
    alter Ven0 dc = 0
  end
  foreach millivolts 450 720 900 1350
    let bias = $millivolts / 1000
    alter Vbias dc = $&bias
    op
    let current = (v(src) - v(pad)) / 50
    let ohms = (v(pad) - v(vdd)) / current
    echo "odt_r{$legs}_{$millivolts}mv_ohm = $&ohms"
  end
end

* pad capacitance at 0.8 GHz: three legs on, one leg on, every leg off
let bias = $supply / 2
alter Vbias dc = $&bias
ac lin 1 800meg 800meg
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let capfF = imag(admittance) / (2*pi*frequency) * 1e15
echo "odt_cap_40_ff = $&capfF"
alter Ven1 dc = $supply
alter Ven0 dc = $supply
ac lin 1 800meg 800meg
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let capfF = imag(admittance) / (2*pi*frequency) * 1e15
echo "odt_cap_120_ff = $&capfF"
alter Ven2 dc = $supply
ac lin 1 800meg 800meg
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let capfF = imag(admittance) / (2*pi*frequency) * 1e15
echo "odt_cap_off_ff = $&capfF"
op
let leaknA = (v(pad) - v(src)) / 50 * 1e9
echo "odt_leak_off_na = $&leaknA"
.endc
.end
