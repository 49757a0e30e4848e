zq_leg resistance against code, and its drop from 0.5 to 0.2 VDDQ
* ---------------------------------------------------------------------------
* zq_leg.sp: ZQ leg resistance per code and its linearity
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

* the same leg held at the comparator's level and at the lowest driver level
Xmid mid g5 g4 g3 g2 g1 g0 0 zq_leg
Vmid mid 0 {vdd/2}
Xlow low g5 g4 g3 g2 g1 g0 0 zq_leg
Vlow low 0 {vdd/5}

.control
set num_threads=1
let held = vector(32)
let drop = vector(32)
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
  let drop[c] = ((supply / 5) / -i(vlow)) / held[c] - 1
  let r = held[c]
  echo "r_leg_code$&c = $&r"
  let c = c + 1
end

* code nearest 240 ohm at 0.5 VDDQ, and the leg's change down to 0.2 VDDQ there
let nearest = 0
let c = 1
while c < 32
  if abs(held[c] - 240) < abs(held[nearest] - 240)
    let nearest = c
  end
  let c = c + 1
end
let drop_pct = drop[nearest] * 100
let step_pct = (held[nearest - 1] / held[nearest] - 1) * 100
echo "code_240 = $&nearest"
echo "r_leg_drop_pct = $&drop_pct"
echo "r_leg_step_pct = $&step_pct"
if nearest < 3
  echo "Error: fewer than three codes spare below the 240 ohm code"
end
if nearest > 28
  echo "Error: fewer than three codes spare above the 240 ohm code"
end
.endc
.end
