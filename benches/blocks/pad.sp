pad capacitance and leakage
* ---------------------------------------------------------------------------
* pad.sp: pad capacitance at three bias points
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

V1 vdd 0 {vdd}
V2 vss 0 0
Vbias src 0 dc 0.9 ac 1
Rsource src pad 50
X1 pad vdd vss pad

.control
set num_threads=1

* capacitance from the admittance seen through the source resistor
compose biases values 0 0.9 1.8
let index = 0
foreach label 0v0 0v9 1v8
  let bias = biases[index]
  alter Vbias dc = $&bias
  ac lin 1 100meg 100meg
  let admittance = (v(src) - v(pad)) / 50 / v(pad)
  let capfF = imag(admittance) / (2*pi*frequency) * 1e15
  echo "pad_cap_{$label}_ff = $&capfF"
  let index = index + 1
end

* Leakage is read at the supply pins, because the kit diodes' tiny series
* resistance leaves a numerical error of microamperes in the pad current.
alter Vbias dc = 0.9
op
let leakpA = (-i(V1) + i(V2)) * 1e12
echo "pad_leak_pa = $&leakpA"
.endc
.end
