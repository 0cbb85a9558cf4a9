Delay chains testbench
.param vdd=1.2
.include ../cells/delay_settle.sp
.include ../cells/delay_short.sp

* SUPPLIES
Vio io_src 0 {vdd}
Rio io_src vdd_io 10
Vset set_src 0 {vdd}
Rset set_src vdd_settle 10
Vsho sho_src 0 {vdd}
Rsho sho_src vdd_short 10

* RUN
Vrun run_src 0 pwl(0 0 300n 0 300.2n {vdd} 1300n {vdd} 1300.2n 0)
Xrun run run_src vdd_io 0 sg13g2_buf_1
XCW1 run 0 cparasitic c=5f

* SETTLE REQUESTS
* The first pulse comes while run is low, the next 10 ns after run rises, and the
* 20 ns gaps check that the chain recovers before the following request.
Vset_in set_in_src 0 pwl(0 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0
+ 310n 0 310.2n {vdd} 560n {vdd} 560.2n 0
+ 580n 0 580.2n {vdd} 830n {vdd} 830.2n 0
+ 850n 0 850.2n {vdd} 1100n {vdd} 1100.2n 0)
Xset_in in_settle set_in_src vdd_io 0 sg13g2_buf_1
Xsettle in_settle out_settle run vdd_settle 0 delay_settle
Xset_load set_load out_settle vdd_io 0 sg13g2_buf_1
XCW2 out_settle 0 cparasitic c=5f

* SHORT REQUESTS
Vsho_in sho_in_src 0 pwl(0 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0
+ 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0
+ 350n 0 350.2n {vdd} 370n {vdd} 370.2n 0
+ 390n 0 390.2n {vdd} 410n {vdd} 410.2n 0)
Xsho_in in_short sho_in_src vdd_io 0 sg13g2_buf_1
Xshort in_short out_short run vdd_short 0 delay_short
Xsho_load sho_load out_short vdd_io 0 sg13g2_buf_1
XCW3 out_short 0 cparasitic c=5f

.control
save v(in_settle) v(out_settle) v(in_short) v(out_short) v(vdd_io) i(vset) i(vsho) v(xsettle.sense) v(xsettle.sharp)
tran 0.1n 2600n

* HALF SUPPLY
meas tran rail avg v(vdd_io) from=1000n to=1200n
let half = rail / 2

* MEASURES
let settle_first = -1
let settle_rise = -1
let settle_fall = -1
let short_first = -1
let short_rise = -1
let short_fall = -1
let settle_q = -1
let short_q = -1
let settle_idle = -1
let short_idle = -1
let settle_leak = -1
let short_leak = -1
let settle_low = -1
let short_low = -1

meas tran settle_first trig v(in_settle) val=$&half rise=2 targ v(out_settle) val=$&half rise=1
meas tran settle_rise trig v(in_settle) val=$&half rise=3 targ v(out_settle) val=$&half rise=2
meas tran settle_fall trig v(in_settle) val=$&half fall=3 targ v(out_settle) val=$&half fall=2
meas tran short_first trig v(in_short) val=$&half rise=2 targ v(out_short) val=$&half rise=1
meas tran short_rise trig v(in_short) val=$&half rise=3 targ v(out_short) val=$&half rise=2
meas tran short_fall trig v(in_short) val=$&half fall=3 targ v(out_short) val=$&half fall=2
meas tran settle_q integ i(vset) from=570n to=840n
meas tran short_q integ i(vsho) from=345n to=385n
meas tran settle_idle avg i(vset) from=1150n to=1290n
meas tran short_idle avg i(vsho) from=1150n to=1290n
meas tran settle_leak avg i(vset) from=2000n to=2600n
meas tran short_leak avg i(vsho) from=2000n to=2600n
meas tran settle_low max v(out_settle) from=0 to=309n
meas tran short_low max v(out_short) from=0 to=309n

* TRIP EDGES OF THE SETTLE CHAIN
* 10 % to 90 % of the rail on the nodes inside the settle chain, on the request that starts
* at 580 ns (the one settle_rise times). Sense has no clean 10 % crossing: it rests on the
* diode's gate drop, 15 to 25 % of the rail, while the ramp's crowbar flows, and between
* requests too at ss_cold. So settle_sense_edge_ns times its edge from 40 %, above that
* plateau at every corner.
let lo = rail * 0.1
let mid = rail * 0.4
let hi = rail * 0.9
let settle_sense_te = -1
let settle_sharp_tf = -1
let settle_out_tr = -1
meas tran settle_sense_te trig v(xsettle.sense) val=$&mid td=580n rise=1 targ v(xsettle.sense) val=$&hi td=580n rise=1
meas tran settle_sharp_tf trig v(xsettle.sharp) val=$&hi td=580n fall=1 targ v(xsettle.sharp) val=$&lo td=580n fall=1
meas tran settle_out_tr trig v(out_settle) val=$&lo td=580n rise=1 targ v(out_settle) val=$&hi td=580n rise=1

* REPORT
let missing = 0
if settle_first < 0
  echo "error: settle_first found no event"
  let missing = missing + 1
end
if settle_rise < 0
  echo "error: settle_rise found no event"
  let missing = missing + 1
end
if settle_fall < 0
  echo "error: settle_fall found no event"
  let missing = missing + 1
end
if short_first < 0
  echo "error: short_first found no event"
  let missing = missing + 1
end
if short_rise < 0
  echo "error: short_rise found no event"
  let missing = missing + 1
end
if short_fall < 0
  echo "error: short_fall found no event"
  let missing = missing + 1
end

* Supply currents flow out of the sources, so the signs are turned here.
let settle_first_rise_ns = settle_first * 1e9
let settle_rise_ns = settle_rise * 1e9
let settle_fall_ns = settle_fall * 1e9
let short_first_rise_ns = short_first * 1e9
let short_rise_ns = short_rise * 1e9
let short_fall_ns = short_fall * 1e9
let settle_bias_na = -settle_idle * 1e9
let short_bias_na = -short_idle * 1e9
let settle_charge_fc = -settle_q * 1e15
let short_charge_fc = -short_q * 1e15
let settle_switching_fc = settle_charge_fc - settle_bias_na * 270e-9 * 1e6
let short_switching_fc = short_charge_fc - short_bias_na * 40e-9 * 1e6
let settle_leak_na = -settle_leak * 1e9
let short_leak_na = -short_leak * 1e9
let settle_off_out_v = settle_low
let short_off_out_v = short_low
let settle_sense_edge_ns = -1
let settle_sharp_fall_ns = -1
let settle_out_rise_ns = -1
if settle_sense_te > 0
  let settle_sense_edge_ns = settle_sense_te * 1e9
end
if settle_sharp_tf > 0
  let settle_sharp_fall_ns = settle_sharp_tf * 1e9
end
if settle_out_tr > 0
  let settle_out_rise_ns = settle_out_tr * 1e9
end

if missing = 0
  echo "settle_rise_ns = $&settle_rise_ns"
  echo "settle_first_rise_ns = $&settle_first_rise_ns"
  echo "settle_fall_ns = $&settle_fall_ns"
  echo "short_rise_ns = $&short_rise_ns"
  echo "short_first_rise_ns = $&short_first_rise_ns"
  echo "short_fall_ns = $&short_fall_ns"
end
echo "settle_bias_na = $&settle_bias_na"
echo "short_bias_na = $&short_bias_na"
echo "settle_charge_fc = $&settle_charge_fc"
echo "settle_switching_fc = $&settle_switching_fc"
echo "short_charge_fc = $&short_charge_fc"
echo "short_switching_fc = $&short_switching_fc"
echo "settle_leak_na = $&settle_leak_na"
echo "short_leak_na = $&short_leak_na"
echo "settle_off_out_v = $&settle_off_out_v"
echo "settle_sense_edge_ns = $&settle_sense_edge_ns"
echo "settle_sharp_fall_ns = $&settle_sharp_fall_ns"
echo "settle_out_rise_ns = $&settle_out_rise_ns"
echo "short_off_out_v = $&short_off_out_v"
.endc
.end
