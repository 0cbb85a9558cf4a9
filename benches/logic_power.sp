Gated logic rail: wake from an empty and a decayed rail, droop under ticks, sleep current, inrush

.param vdd=1.2
.include ../cells/logic_power.sp

* SCHEDULE
* Scan 1 wakes an empty rail, and power falls with scan. Scan 2 comes while the rail is still
* decaying, and power falls with busy. The last pulse is too short to wake the logic.
.param first=1u width=20u decay=400u
.param second={first + width + decay}
.param start=400n rest=1u
.param tick_at={first + 500n} spacing=10n
.param late_rest={width + 1u}
.param glitch={second + late_rest + 100u} glitch_width=30n
.param stop={glitch + 1u}
.param edge=1n

* TICKS
* 2.5 pC each, drawn in 2 ns with the peak at 0.2 ns. The 10 ns spacing of ff_hot is kept at
* every corner.
.param peak=2.5m
.func tick(n) {tick_at + n * spacing}

* SUPPLIES
* The kit cells on vdd have a source of their own, so Vsupply and Vsleep carry the blocks alone.
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 10
Vsleep sleep_source 0 {vdd}
Rsleep sleep_source vdd_sleep 10
Vbench bench_source 0 {vdd}
Rbench bench_source vdd_bench 10

* BLOCK
xpower scan busy power ready ready_b vddl vdd 0 logic_power

* SCAN
Vscan scan_source 0 pwl(0 0 {first} 0 {first + edge} {vdd} {first + width} {vdd} {first + width + edge} 0
+ {second} 0 {second + edge} {vdd} {second + width} {vdd} {second + width + edge} 0
+ {glitch} 0 {glitch + edge} {vdd} {glitch + glitch_width} {vdd} {glitch + glitch_width + edge} 0)
Rscan scan_source scan_in 1k
xscan scan scan_in vdd_bench 0 sg13g2_buf_1

* LOGIC
* work stands for the logic's state, high while it converts. idle leaves the logic through a kit
* inverter on vddl, and the isolation gate turns it into busy.
Vwork work_source 0 pwl(0 0 {first + start} 0 {first + start + edge} {vdd}
+ {first + rest} {vdd} {first + rest + edge} 0
+ {second + start} 0 {second + start + edge} {vdd}
+ {second + late_rest} {vdd} {second + late_rest + edge} 0)
Rwork work_source work 1k
xidle idle work vddl 0 sg13g2_inv_1
xbusy busy ready_b idle vdd_bench 0 sg13g2_nor2_1

* Ticks and leakage (30 nA at 1.2 V)
Itick vddl 0 pwl(0 0
+ {tick(0)} 0 {tick(0) + 0.2n} {peak} {tick(0) + 2n} 0
+ {tick(1)} 0 {tick(1) + 0.2n} {peak} {tick(1) + 2n} 0
+ {tick(2)} 0 {tick(2) + 0.2n} {peak} {tick(2) + 2n} 0
+ {tick(3)} 0 {tick(3) + 0.2n} {peak} {tick(3) + 2n} 0
+ {tick(4)} 0 {tick(4) + 0.2n} {peak} {tick(4) + 2n} 0
+ {tick(5)} 0 {tick(5) + 0.2n} {peak} {tick(5) + 2n} 0
+ {tick(6)} 0 {tick(6) + 0.2n} {peak} {tick(6) + 2n} 0
+ {tick(7)} 0 {tick(7) + 0.2n} {peak} {tick(7) + 2n} 0
+ {tick(8)} 0 {tick(8) + 0.2n} {peak} {tick(8) + 2n} 0
+ {tick(9)} 0 {tick(9) + 0.2n} {peak} {tick(9) + 2n} 0
+ {tick(10)} 0 {tick(10) + 0.2n} {peak} {tick(10) + 2n} 0
+ {tick(11)} 0 {tick(11) + 0.2n} {peak} {tick(11) + 2n} 0
+ {tick(12)} 0 {tick(12) + 0.2n} {peak} {tick(12) + 2n} 0
+ {tick(13)} 0 {tick(13) + 0.2n} {peak} {tick(13) + 2n} 0
+ {tick(14)} 0 {tick(14) + 0.2n} {peak} {tick(14) + 2n} 0
+ {tick(15)} 0 {tick(15) + 0.2n} {peak} {tick(15) + 2n} 0)
Rleak vddl 0 40Meg

* KIT CELLS ON VDDL
xrdy_nand rdy_nand ready vddl vddl 0 sg13g2_nand2_1
xrdy_buf rdy_buf ready vddl 0 sg13g2_buf_1
xinv1 inv1 0 vddl 0 sg13g2_inv_1
xinv2 inv2 0 vddl 0 sg13g2_inv_1
xinv3 inv3 0 vddl 0 sg13g2_inv_1
xinv4 inv4 0 vddl 0 sg13g2_inv_1
xinv5 inv5 0 vddl 0 sg13g2_inv_1
xinv6 inv6 0 vddl 0 sg13g2_inv_1
xinv7 inv7 0 vddl 0 sg13g2_inv_1
xinv8 inv8 0 vddl 0 sg13g2_inv_1
xinv9 inv9 0 vddl 0 sg13g2_inv_1
xinv10 inv10 0 vddl 0 sg13g2_inv_1
xinv11 inv11 0 vddl 0 sg13g2_inv_1
xinv12 inv12 0 vddl 0 sg13g2_inv_1
xinv13 inv13 0 vddl 0 sg13g2_inv_1
xinv14 inv14 0 vddl 0 sg13g2_inv_1
xinv15 inv15 0 vddl 0 sg13g2_inv_1
xinv16 inv16 0 vddl 0 sg13g2_inv_1
xinv17 inv17 0 vddl 0 sg13g2_inv_1
xinv18 inv18 0 vddl 0 sg13g2_inv_1
xbuf1 buf1 0 vddl 0 sg13g2_buf_1
xbuf2 buf2 0 vddl 0 sg13g2_buf_1
xbuf3 buf3 0 vddl 0 sg13g2_buf_1
xbuf4 buf4 0 vddl 0 sg13g2_buf_1
xbuf5 buf5 0 vddl 0 sg13g2_buf_1
xbuf6 buf6 0 vddl 0 sg13g2_buf_1
xbuf7 buf7 0 vddl 0 sg13g2_buf_1
xbuf8 buf8 0 vddl 0 sg13g2_buf_1
xbuf9 buf9 0 vddl 0 sg13g2_buf_1
xbuf10 buf10 0 vddl 0 sg13g2_buf_1
xbuf11 buf11 0 vddl 0 sg13g2_buf_1
xbuf12 buf12 0 vddl 0 sg13g2_buf_1
xbuf13 buf13 0 vddl 0 sg13g2_buf_1
xbuf14 buf14 0 vddl 0 sg13g2_buf_1
xbuf15 buf15 0 vddl 0 sg13g2_buf_1
xbuf16 buf16 0 vddl 0 sg13g2_buf_1
xbuf17 buf17 0 vddl 0 sg13g2_buf_1

* ISOLATION GATES
* ready_b closes 18 kit NOR gates on vdd, busy's among them.
xiso1 iso1 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso2 iso2 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso3 iso3 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso4 iso4 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso5 iso5 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso6 iso6 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso7 iso7 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso8 iso8 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso9 iso9 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso10 iso10 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso11 iso11 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso12 iso12 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso13 iso13 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso14 iso14 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso15 iso15 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso16 iso16 ready_b 0 vdd_bench 0 sg13g2_nor2_1
xiso17 iso17 ready_b 0 vdd_bench 0 sg13g2_nor2_1

* WIRE LOADS
XCWscan scan 0 cparasitic c=5f
XCWbusy busy 0 cparasitic c=5f
XCWpower power 0 cparasitic c=5f
XCWready ready 0 cparasitic c=10f
XCWready_b ready_b 0 cparasitic c=30f
XCWidle idle 0 cparasitic c=5f

* SLEEP COPY
* Rail held at 0 V
Vheld vddl_held 0 0
xsleep 0 0 sleep_power sleep_ready sleep_ready_b vddl_held vdd_sleep 0 logic_power
XCWsleep_power sleep_power 0 cparasitic c=5f
XCWsleep_ready sleep_ready 0 cparasitic c=10f
XCWsleep_ready_b sleep_ready_b 0 cparasitic c=30f

.csparam half={vdd / 2} supply={vdd} first={first} second={second} glitch={glitch} stop={stop}
.csparam tick_first={tick(0)} tick_last={tick(15)} spacing={spacing} start={start}
.csparam on_from={first + rest + 1u} on_to={first + width - 1u}

.control
save v(scan) v(busy) v(power) v(ready) v(ready_b) v(vddl) v(vdd) i(vsupply) i(vsleep) v(xpower.gate) v(xpower.rail_up)
tran 0.1n $&stop 0 100n

let reached = time[length(time) - 1]
if reached < stop - 2n
  echo "ready_rise_ns = failed: the run ended early"
  quit 1
end

* WAKE
let ready_first = -1
let ready_second = -1
let scan_first = -1
let scan_second = -1
meas tran scan_first when v(scan)=$&half rise=1
meas tran scan_second when v(scan)=$&half rise=2
meas tran ready_first when v(ready)=$&half rise=1
meas tran ready_second when v(ready)=$&half rise=2

* POWER FALLS
let power_fall_first = -1
let power_fall_second = -1
let ready_fall_first = -1
let ready_fall_second = -1
meas tran power_fall_first when v(power)=$&half fall=1
meas tran power_fall_second when v(power)=$&half fall=2
meas tran ready_fall_first when v(ready)=$&half fall=1
meas tran ready_fall_second when v(ready)=$&half fall=2

let missing = 0
if scan_first < first
  echo "error: scan did not rise"
  let missing = missing + 1
end
if scan_second < second
  echo "error: the second scan did not rise"
  let missing = missing + 1
end
if ready_first < scan_first
  echo "error: ready did not rise from the empty rail"
  let missing = missing + 1
end
if ready_second < scan_second
  echo "error: ready did not rise from the decayed rail"
  let missing = missing + 1
end
if power_fall_first < ready_first
  echo "error: power did not fall after the first scan"
  let missing = missing + 1
end
if power_fall_second < ready_second
  echo "error: power did not fall after the second conversion"
  let missing = missing + 1
end
if ready_fall_first < power_fall_first
  echo "error: ready did not fall after the first scan"
  let missing = missing + 1
end
if ready_fall_second < power_fall_second
  echo "error: ready did not fall after the second conversion"
  let missing = missing + 1
end
if missing > 0
  echo "ready_rise_ns = failed: an edge was missing"
  quit 1
end

* RAIL AT READY
let vddl_ready_first = 0
let vdd_ready_first = 1
let vddl_ready_second = 0
let vdd_ready_second = 1
let vddl_start_second = 0
meas tran vddl_ready_first find v(vddl) at=$&ready_first
meas tran vdd_ready_first find v(vdd) at=$&ready_first
meas tran vddl_ready_second find v(vddl) at=$&ready_second
meas tran vdd_ready_second find v(vdd) at=$&ready_second
meas tran vddl_start_second find v(vddl) at=$&scan_second

* DROOP
let before_ticks = tick_first - 1n
let after_ticks = tick_last + spacing
let vddl_before = 0
let vddl_lowest = 0
meas tran vddl_before find v(vddl) at=$&before_ticks
meas tran vddl_lowest min v(vddl) from=$&tick_first to=$&after_ticks

* SUPPLY
* The sleep copy is read over the last 100 us, and the wake from the first scan to the logic's start.
let sleep_from = stop - 100u
let wake_from = first - 10n
let wake_to = first + start - 10n
let sleep_current = 0
let recharge = 0
let inrush = 0
meas tran sleep_current avg i(vsleep) from=$&sleep_from to=$&stop
let supply_power = -v(vdd) * i(vsupply)
let supply_current = -i(vsupply)
meas tran recharge integ supply_power from=$&wake_from to=$&wake_to
meas tran inrush max supply_current from=$&wake_from to=$&wake_to

* ON CURRENT
* While the rail is up and the logic idle, the block itself should draw nothing but the stand-in's
* leakage through the header. Read over scan 1 once the ticks are over.
let on_current = 0
meas tran on_current avg supply_current from=$&on_from to=$&on_to
let leak_current = 0
meas tran leak_current avg v(vddl) from=$&on_from to=$&on_to
let leak_current = leak_current / 40e6

* SHORT PULSE
let glitch_after = glitch + 500n
let ready_after = 1
let power_after = 1
let power_glitch = 0
meas tran power_glitch max v(power) from=$&glitch to=$&glitch_after
meas tran ready_after find v(ready) at=$&glitch_after
meas tran power_after find v(power) at=$&glitch_after
if power_glitch < half
  echo "error: the short pulse did not raise power"
  let missing = missing + 1
end
if ready_after > 0.1 * half
  echo "error: ready was still high after the short pulse"
  let missing = missing + 1
end
if power_after > 0.1 * half
  echo "error: power was still high after the short pulse"
  let missing = missing + 1
end
if missing > 0
  echo "ready_rise_ns = failed: the block did not return to sleep"
  quit 1
end

* FIGURES
let ready_rise_ns = (ready_first - scan_first) * 1e9
let vddl_at_ready_pct = 100 * vddl_ready_first / vdd_ready_first
let ready_rise_decayed_ns = (ready_second - scan_second) * 1e9
let vddl_at_ready_decayed_pct = 100 * vddl_ready_second / vdd_ready_second
let vddl_decayed_pct = 100 * vddl_start_second / vdd_ready_second
let droop_mv = (vddl_before - vddl_lowest) * 1e3
let ready_fall_ns = (ready_fall_first - power_fall_first) * 1e9
let ready_fall_late_ns = (ready_fall_second - power_fall_second) * 1e9
if ready_fall_late_ns > ready_fall_ns
  let ready_fall_ns = ready_fall_late_ns
end
let header_off_na = -sleep_current * 1e9
let sleep_nw = header_off_na * supply
let recharge_pj = recharge * 1e12
let recharge_nw = recharge_pj * 38 * 1e-3
let inrush_ma = inrush * 1e3
let on_na = (on_current - leak_current) * 1e9

echo "ready_rise_ns = $&ready_rise_ns"
echo "vddl_at_ready_pct = $&vddl_at_ready_pct"
echo "ready_rise_decayed_ns = $&ready_rise_decayed_ns"
echo "vddl_at_ready_decayed_pct = $&vddl_at_ready_decayed_pct"
echo "vddl_decayed_pct = $&vddl_decayed_pct"
echo "droop_mv = $&droop_mv"
echo "ready_fall_ns = $&ready_fall_ns"
echo "header_off_na = $&header_off_na"
echo "sleep_nw = $&sleep_nw"
echo "recharge_pj = $&recharge_pj"
echo "recharge_nw = $&recharge_nw"
echo "inrush_ma = $&inrush_ma"
echo "on_na = $&on_na"
.endc

.end
