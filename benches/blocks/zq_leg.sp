zq_leg resistance against code at the ZQ pin
* ---------------------------------------------------------------------------
* zq_leg.sp: ZQ leg resistance per code against 240 ohm
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0

V1 vdd 0 {vdd}

* static gate levels, base on
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd*b0}
Vg2 g2 0 {vdd*b1}
Vg3 g3 0 {vdd*b2}
Vg4 g4 0 {vdd*b3}
Vg5 g5 0 {vdd*b4}

* the bench's 240 ohm reference to vdd, as in the ZQ loop
Xzq zq g5 g4 g3 g2 g1 g0 0 zq_leg
Rzq zq vdd 240

* the same leg held at vdd/2, the comparator threshold
Xmid mid g5 g4 g3 g2 g1 g0 0 zq_leg
Vmid mid 0 {vdd/2}

.control
set num_threads=1
let zq_code = -1
let held = vector(32)
let c = 0
while c < 32
  let bit0 = c - 2 * floor(c / 2)
  let bit1 = floor(c / 2) - 2 * floor(c / 4)
  let bit2 = floor(c / 4) - 2 * floor(c / 8)
  let bit3 = floor(c / 8) - 2 * floor(c / 16)
  let bit4 = floor(c / 16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  op
  let supply = v(vdd)
  let held[c] = -(supply / 2) / i(vmid)
  if v(zq) < supply / 2
    if zq_code < 0
      let zq_code = c
    end
  end
  let r = held[c]
  echo "r_leg_code$&c = $&r"
  let c = c + 1
end

echo "zq_code = $&zq_code"
if zq_code < 1
  echo "Error: the ZQ leg is below 240 ohm at code 0 or never"
else
  let above = held[zq_code - 1]
  let below = held[zq_code]
  echo "r_leg_below_ohm = $&below"
  echo "r_leg_above_ohm = $&above"
end
.endc
.end
