odt leg resistance, pad load and resistor check
* ---------------------------------------------------------------------------
* odt.sp: termination resistance across pad voltage and legs
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

V1 vdd 0 {vdd}
Vbias src 0 dc 0.9 ac 1
Rsource src pad 50
Ven2 en2 0 0
Ven1 en1 0 {vdd}
Ven0 en0 0 {vdd}
X1 pad en2 en1 en0 vdd odt

* lone kit resistors for the head check
Vlarge large 0 1
Xlarge large 0 sky130_fd_pr__res_generic_po W=6 L=12.45 m=1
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
echo "odt_res_leg_alone_ohm = $&large"
echo "odt_res_square_alone_ohm = $&small"
set large = $&large

* one, two and three legs on
foreach legs 1 2 3
  if $legs = 2
    alter Ven1 dc = 0
  end
  if $legs = 3
    alter Ven0 dc = 0
  end
  foreach millivolts 450 900 1350
    let bias = $millivolts / 1000
    alter Vbias dc = $&bias
    op
    let current = (v(src) - v(pad)) / 50
    let ohms = (v(pad) - v(vdd)) / current
    echo "odt_r{$legs}_{$millivolts}mv_ohm = $&ohms"
    if $legs = 1
      if $millivolts = 900
        let share = 1 - $large / ohms
        echo "odt_switch_share = $&share"
      end
    end
  end
end

* pad capacitance with every leg on and with every leg off
alter Vbias dc = 0.9
ac lin 1 100meg 100meg
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let capfF = imag(admittance) / (2*pi*frequency) * 1e15
echo "odt_cap_on_ff = $&capfF"
alter Ven2 dc = $supply
alter Ven1 dc = $supply
alter Ven0 dc = $supply
ac lin 1 100meg 100meg
let admittance = (v(src) - v(pad)) / 50 / v(pad)
let capfF = imag(admittance) / (2*pi*frequency) * 1e15
echo "odt_cap_off_ff = $&capfF"
op
let leaknA = (v(pad) - v(src)) / 50 * 1e9
echo "odt_leak_off_na = $&leaknA"
.endc
.end
