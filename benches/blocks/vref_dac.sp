vref_dac testbench
* ---------------------------------------------------------------------------
* vref_dac.sp: transfer, monotonicity and settling of vref_dac
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

* ---------------------------------------------------------------- stimulus
* Each bit is the sum of two drives.  The dc sweep of count walks the 128
* codes, and the pwl steps of the transient run the code sequence
* 0, 127, 0, 63, 64, 65, 64 with an edge every 1.5 us from 1 us on.  Every
* bit switches on the same 100 ps edge, as from one register, and reaches
* the cell through 1 kohm, an estimate of a logic output.
Vsupply vdd 0 {vdd}
Vcount count 0 0

Vlsb  step0 0 pwl(0 0 1u 0 1.0001u {vdd} 2.5u {vdd} 2.5001u 0 4u 0 4.0001u {vdd} 5.5u {vdd} 5.5001u 0
+                 7u 0 7.0001u {vdd} 8.5u {vdd} 8.5001u 0)
Vmid  step1 0 pwl(0 0 1u 0 1.0001u {vdd} 2.5u {vdd} 2.5001u 0 4u 0 4.0001u {vdd} 5.5u {vdd} 5.5001u 0)
Vmsb  step6 0 pwl(0 0 1u 0 1.0001u {vdd} 2.5u {vdd} 2.5001u 0 5.5u 0 5.5001u {vdd})

Bbit0 drive0 0 V = {vdd} * (floor((V(count) + 0.5) / 1)  - 2 * floor((V(count) + 0.5) / 2))   + V(step0)
Bbit1 drive1 0 V = {vdd} * (floor((V(count) + 0.5) / 2)  - 2 * floor((V(count) + 0.5) / 4))   + V(step1)
Bbit2 drive2 0 V = {vdd} * (floor((V(count) + 0.5) / 4)  - 2 * floor((V(count) + 0.5) / 8))   + V(step1)
Bbit3 drive3 0 V = {vdd} * (floor((V(count) + 0.5) / 8)  - 2 * floor((V(count) + 0.5) / 16))  + V(step1)
Bbit4 drive4 0 V = {vdd} * (floor((V(count) + 0.5) / 16) - 2 * floor((V(count) + 0.5) / 32))  + V(step1)
Bbit5 drive5 0 V = {vdd} * (floor((V(count) + 0.5) / 32) - 2 * floor((V(count) + 0.5) / 64))  + V(step1)
Bbit6 drive6 0 V = {vdd} * (floor((V(count) + 0.5) / 64) - 2 * floor((V(count) + 0.5) / 128)) + V(step6)

Rsource0 drive0 code0 1k
Rsource1 drive1 code1 1k
Rsource2 drive2 code2 1k
Rsource3 drive3 code3 1k
Rsource4 drive4 code4 1k
Rsource5 drive5 code5 1k
Rsource6 drive6 code6 1k

* ---------------------------------------------------------------- cell and load
Xdac code6 code5 code4 code3 code2 code1 code0 vref vdd 0 vref_dac

* The amplifier's input toggles between 0.45 and 0.9 vdd from 10 us on, with
* 5 ns between edges, so each edge's kick on vref shows on its own.  400 ohm
* stands for the attenuator's output.  The amplifier has its own supply, so
* Vsupply carries the string current alone.
Vdata data_source 0 pulse({0.45 * vdd} {0.9 * vdd} 10u 100p 100p 4.9n 10n)
Rdata data_source data 400
Vamp vdd_amp 0 {vdd}
Xamp data vref vdd_amp amp_p amp_n vdd_amp 0 rx_amp
* three strongarm inputs on each output, estimate
Cload_p amp_p 0 54f
Cload_n amp_n 0 54f

.control
set num_threads=1
set noaskquit

* ---------------------------------------------------------------- transfer
* Default tolerances leave about 1 mV of error on a tap, so tighten them.
option reltol=1e-6 vntol=1e-9
dc Vcount 0 127 1
let level = v(vref)
let low_v = level[0]
let high_v = level[127]
let step = level[1,127] - level[0,126]
let step_max_mv = 1000 * vecmax(step)
let step_min_mv = 1000 * vecmin(step)
let monotonic = vecmin(step) gt 0
let lsb = (high_v - low_v) / 127
let index = vector(128)
let fit = low_v + lsb * index
let inl_lsb = vecmax(abs(level - fit)) / lsb
let dnl_lsb = vecmax(abs(step / lsb - 1))
let supply = v(vdd)
let ideal = supply[0] * (0.42 + 0.52 * index / 127)
let error_lsb = vecmax(abs(level - ideal)) / lsb
let string_ua = 1e6 * mean(-i(Vsupply))
let low_fraction = low_v / supply[0]
let high_fraction = high_v / supply[0]
echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "low_fraction = $&low_fraction"
echo "high_fraction = $&high_fraction"
echo "monotonic = $&monotonic"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "error_lsb = $&error_lsb"
echo "string_ua = $&string_ua"

* ---------------------------------------------------------------- settling
option reltol=1e-4 vntol=1e-7
tran 10n 10.06u
meas tran final_127 find v(vref) at=2.49u
meas tran final_0 find v(vref) at=3.99u
meas tran final_63 find v(vref) at=5.49u
meas tran final_64 find v(vref) at=6.99u
meas tran final_65 find v(vref) at=8.49u
meas tran final_64b find v(vref) at=9.99u
let half = (final_127 - final_0) / 254

* Every step starts at least one LSB from its target, so the error below
* crosses zero at least once, and its last crossing is the settling time.  A
* failed meas keeps its old value, so each starts from 1 s and shows as such.
let error = abs(v(vref) - final_127) - half
let settled = 1
meas tran settled when error=0 cross=last from=1u to=2.49u
let settle_full_up_ns = 1e9 * (settled - 1u)

let error = abs(v(vref) - final_0) - half
let settled = 1
meas tran settled when error=0 cross=last from=2.5u to=3.99u
let settle_full_down_ns = 1e9 * (settled - 2.5u)

let error = abs(v(vref) - final_64) - half
let settled = 1
meas tran settled when error=0 cross=last from=5.5u to=6.99u
let settle_msb_up_ns = 1e9 * (settled - 5.5u)

let error = abs(v(vref) - final_65) - half
let settled = 1
meas tran settled when error=0 cross=last from=7u to=8.49u
let settle_lsb_up_ns = 1e9 * (settled - 7u)

let error = abs(v(vref) - final_64b) - half
let settled = 1
meas tran settled when error=0 cross=last from=8.5u to=9.99u
let settle_lsb_down_ns = 1e9 * (settled - 8.5u)

let settle_code_ns = max(settle_msb_up_ns, max(settle_lsb_up_ns, settle_lsb_down_ns))
let settle_full_ns = max(settle_full_up_ns, settle_full_down_ns)

* overshoot of the 63 to 64 step, charge from the upper half of the tree
meas tran peak max v(vref) from=5.5u to=6.99u
let glitch_mv = 1000 * (peak - final_64)

* kick of the sixth rising and falling input edges, 1.5 ns after each
meas tran before_rise find v(vref) at=10.0499u
meas tran after_rise find v(vref) at=10.0515u
meas tran before_fall find v(vref) at=10.0549u
meas tran after_fall find v(vref) at=10.0565u
let kick_mv = 1000 * max(after_rise - before_rise, before_fall - after_fall)

echo "settle_full_up_ns = $&settle_full_up_ns"
echo "settle_full_down_ns = $&settle_full_down_ns"
echo "settle_msb_up_ns = $&settle_msb_up_ns"
echo "settle_lsb_up_ns = $&settle_lsb_up_ns"
echo "settle_lsb_down_ns = $&settle_lsb_down_ns"
echo "settle_code_ns = $&settle_code_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "glitch_mv = $&glitch_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
