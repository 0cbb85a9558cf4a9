Fine CDAC bit weights and DNL from the charge of each bit step

.param vref=1.0

* Each bottom plate steps from vss to vref in a window of its own, side 1 bit 5 first and side 2
* bit 0 last, while every other plate stays at vss. The charge that its top plate's meter passes
* over the rising ramp is the bit's capacitance times vref.
.param window=400n lead=100n ramp=50n high=150n
.param stop={12 * window}

* TOP PLATES, held through 0 V meters
Vhold hold 0 dc {0.49 * vref}
Vmeter1 hold top1 dc 0
Vmeter2 hold top2 dc 0

* BOTTOM PLATES
.param t0={lead} t1={lead + window} t2={lead + 2 * window} t3={lead + 3 * window}
.param t4={lead + 4 * window} t5={lead + 5 * window} t6={lead + 6 * window} t7={lead + 7 * window}
.param t8={lead + 8 * window} t9={lead + 9 * window} t10={lead + 10 * window} t11={lead + 11 * window}
Vf1_5 f1_5 0 pwl(0 0 {t0} 0 {t0 + ramp} {vref} {t0 + ramp + high} {vref} {t0 + 2 * ramp + high} 0)
Vf1_4 f1_4 0 pwl(0 0 {t1} 0 {t1 + ramp} {vref} {t1 + ramp + high} {vref} {t1 + 2 * ramp + high} 0)
Vf1_3 f1_3 0 pwl(0 0 {t2} 0 {t2 + ramp} {vref} {t2 + ramp + high} {vref} {t2 + 2 * ramp + high} 0)
Vf1_2 f1_2 0 pwl(0 0 {t3} 0 {t3 + ramp} {vref} {t3 + ramp + high} {vref} {t3 + 2 * ramp + high} 0)
Vf1_1 f1_1 0 pwl(0 0 {t4} 0 {t4 + ramp} {vref} {t4 + ramp + high} {vref} {t4 + 2 * ramp + high} 0)
Vf1_0 f1_0 0 pwl(0 0 {t5} 0 {t5 + ramp} {vref} {t5 + ramp + high} {vref} {t5 + 2 * ramp + high} 0)
Vf2_5 f2_5 0 pwl(0 0 {t6} 0 {t6 + ramp} {vref} {t6 + ramp + high} {vref} {t6 + 2 * ramp + high} 0)
Vf2_4 f2_4 0 pwl(0 0 {t7} 0 {t7 + ramp} {vref} {t7 + ramp + high} {vref} {t7 + 2 * ramp + high} 0)
Vf2_3 f2_3 0 pwl(0 0 {t8} 0 {t8 + ramp} {vref} {t8 + ramp + high} {vref} {t8 + 2 * ramp + high} 0)
Vf2_2 f2_2 0 pwl(0 0 {t9} 0 {t9 + ramp} {vref} {t9 + ramp + high} {vref} {t9 + 2 * ramp + high} 0)
Vf2_1 f2_1 0 pwl(0 0 {t10} 0 {t10 + ramp} {vref} {t10 + ramp + high} {vref} {t10 + 2 * ramp + high} 0)
Vf2_0 f2_0 0 pwl(0 0 {t11} 0 {t11 + ramp} {vref} {t11 + ramp + high} {vref} {t11 + 2 * ramp + high} 0)

Xdut top1 top2 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 0 cdac_fine

.csparam step={vref} window={window} lead={lead} span={ramp + high / 2} stop={stop}

.control
save i(vmeter1) i(vmeter2)
tran 1n $&stop

* CHARGE OF EACH STEP
* A failed measure keeps the value that it had, so each starts at 1 C, which no step can give.
let q1_5 = 1
let q1_4 = 1
let q1_3 = 1
let q1_2 = 1
let q1_1 = 1
let q1_0 = 1
let q2_5 = 1
let q2_4 = 1
let q2_3 = 1
let q2_2 = 1
let q2_1 = 1
let q2_0 = 1
let from = lead - span / 2
let to = lead + span
meas tran q1_5 integ i(vmeter1) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q1_4 integ i(vmeter1) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q1_3 integ i(vmeter1) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q1_2 integ i(vmeter1) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q1_1 integ i(vmeter1) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q1_0 integ i(vmeter1) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q2_5 integ i(vmeter2) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q2_4 integ i(vmeter2) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q2_3 integ i(vmeter2) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q2_2 integ i(vmeter2) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q2_1 integ i(vmeter2) from=$&from to=$&to
let from = from + window
let to = to + window
meas tran q2_0 integ i(vmeter2) from=$&from to=$&to

* An integral whose window lies past the run's end comes out as zero or cut short, so the run
* must reach the last window's end, and every charge must be below zero.
let reached = time[length(time) - 1]
if reached < to
  echo "dnl_lsb = failed: the run ended before its last window"
  quit 1
end
compose charge values $&q1_5 $&q1_4 $&q1_3 $&q1_2 $&q1_1 $&q1_0 $&q2_5 $&q2_4 $&q2_3 $&q2_2 $&q2_1 $&q2_0
if vecmax(charge) >= 0
  echo "dnl_lsb = failed: a charge measure found no step"
  quit 1
end

* BIT CAPACITANCES
* The meter's current runs from hold into the top plate, so a rising bottom plate gives a
* negative charge.
let side1_bit5_ff = -q1_5 / step * 1e15
let side1_bit4_ff = -q1_4 / step * 1e15
let side1_bit3_ff = -q1_3 / step * 1e15
let side1_bit2_ff = -q1_2 / step * 1e15
let side1_bit1_ff = -q1_1 / step * 1e15
let side1_bit0_ff = -q1_0 / step * 1e15
let side2_bit5_ff = -q2_5 / step * 1e15
let side2_bit4_ff = -q2_4 / step * 1e15
let side2_bit3_ff = -q2_3 / step * 1e15
let side2_bit2_ff = -q2_2 / step * 1e15
let side2_bit1_ff = -q2_1 / step * 1e15
let side2_bit0_ff = -q2_0 / step * 1e15

* DNL OVER THE 64 CODES
* The array of a code holds bit k when floor(code / 2^k) is odd. The LSB is a side's full scale
* over 63.
let code = vector(64)
let b0 = code - 2 * floor(code / 2)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b4 = floor(code / 16) - 2 * floor(code / 32)
let b5 = floor(code / 32)
let array1 = b0 * side1_bit0_ff + b1 * side1_bit1_ff + b2 * side1_bit2_ff + b3 * side1_bit3_ff + b4 * side1_bit4_ff + b5 * side1_bit5_ff
let array2 = b0 * side2_bit0_ff + b1 * side2_bit1_ff + b2 * side2_bit2_ff + b3 * side2_bit3_ff + b4 * side2_bit4_ff + b5 * side2_bit5_ff
let lsb1_ff = array1[63] / 63
let lsb2_ff = array2[63] / 63
let dnl1 = (array1[1,63] - array1[0,62]) / lsb1_ff - 1
let dnl2 = (array2[1,63] - array2[0,62]) / lsb2_ff - 1
let dnl1_lsb = vecmax(abs(dnl1))
let dnl2_lsb = vecmax(abs(dnl2))
let dnl_lsb = dnl1_lsb
if dnl2_lsb > dnl1_lsb
  let dnl_lsb = dnl2_lsb
end

print side1_bit5_ff side1_bit4_ff side1_bit3_ff side1_bit2_ff side1_bit1_ff side1_bit0_ff
print side2_bit5_ff side2_bit4_ff side2_bit3_ff side2_bit2_ff side2_bit1_ff side2_bit0_ff
print lsb1_ff lsb2_ff dnl1_lsb dnl2_lsb dnl_lsb
.endc

.end
