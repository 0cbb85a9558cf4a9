Suctrak conversion energy and sleep current

.param vdd=1.2 vref=1.0

* SCHEDULE
* Two scans of equal pads. The second conversion is the one of a pad pair that has not changed,
* and its charge is taken from 0.5 us before its scan edge to 2.5 us after the scan falls.
* Sleep current is the mean over the last 19 us, long after every node has settled.
.param scan1=1u scan2=24u scan_high=20u
.param window_start={scan2 - 0.5u} window_stop={scan2 + scan_high + 2.5u}
.param sleep_start={scan2 + scan_high + 10u} stop={scan2 + scan_high + 30u}
.csparam scan2={scan2}
.csparam window_start={window_start} window_stop={window_stop}
.csparam sleep_start={sleep_start} sleep_stop={stop - 1u}
.csparam rail_start={scan2 - 0.5u} rail_stop={scan2 + 2.5u}

* CONTROL
* Each scan edge is a smooth step of about 1 ns with no corner: the first step after the corner of a
* piecewise-linear scan's fall stopped the bench at 21 us, at ss_cold with the default solver and at
* ff_hot with KLU, while every node was at rest (design notes, Power domains).
.func edge(t0) {0.5 * (1 + tanh((time - t0 - 0.5n) / 0.25n))}
Bscan scan_source 0 v = {vdd} * (edge({scan1}) - edge({scan1 + scan_high}) + edge({scan2}) - edge({scan2 + scan_high}))
Vrst rst_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})

* SENSORS
* 9.2 pF each, the finger's 0.5 pF on top
C1 s1 0 9.2p
C2 s2 0 9.2p

Vquiet finger_cm 0 0

.include fixture.sp

* RAIL METERS
* Copies of logic_power on supplies of their own. The converter's own rail never empties in a bench,
* because the co-simulated logic draws nothing from it, while on the chip the logic's leakage empties
* it between scans. So one copy brings an empty rail up at the second scan, for the recharge of each
* scan, and the other holds its rail at 0 V, for the header's off current between scans.
Vmeter_rail_supply meter_rail_vdd 0 {vdd}
Bmeter_rail_scan mr_scan_source 0 v = {vdd} * (edge({scan2}) - edge({scan2 + scan_high}))
Xmeter_rail_scan mr_scan mr_scan_source meter_rail_vdd 0 sg13g2_buf_1
Xmeter_rail mr_scan 0 mr_power mr_ready mr_ready_b mr_vddl meter_rail_vdd 0 logic_power
Cmeter_rail_ready mr_ready 0 20f
Cmeter_rail_ready_b mr_ready_b 0 80f
.ic v(mr_vddl)=0
Vmeter_header_supply meter_header_vdd 0 {vdd}
Xmeter_header 0 0 mh_power mh_ready mh_ready_b mh_vddl meter_header_vdd 0 logic_power
Vmeter_header_rail mh_vddl 0 0

* SOLVER PACING
* Each rail detector climbs slowly through its trip, which the solver must take in short steps, as
* in the converter benches: under about 0.2 ns while rail_up is between about 5 % and 95 % of vdd
* and ready still low.
Bpace_rail pace_rail_drive 0 v = 25m * max(0, 4 * v(xdut.xpower.rail_up) / {vdd} * (1 - v(xdut.xpower.rail_up) / {vdd}) - 0.2)
+ * max(0, 1 - 2 * v(xdut.ready) / {vdd}) * sin(2 * pi * time / 2n)
Rpace_rail pace_rail_drive pace_rail 1k
Cpace_rail pace_rail 0 1p
Bpace_meter pace_meter_drive 0 v = 25m * max(0, 4 * v(xmeter_rail.rail_up) / {vdd} * (1 - v(xmeter_rail.rail_up) / {vdd}) - 0.2)
+ * max(0, 1 - 2 * v(mr_ready) / {vdd}) * sin(2 * pi * time / 2n)
Rpace_meter pace_meter_drive pace_meter 1k
Cpace_meter pace_meter 0 1p

.tran 10n {stop} 0 2n

.control
save i(vsupply) i(vreference) done v(vdd_source) v(vref_source) xdut.power
+ i(vmeter_rail_supply) i(vmeter_header_rail) mr_vddl
run
meas tran charge_vdd integ i(vsupply) from=$&window_start to=$&window_stop
meas tran charge_vref integ i(vreference) from=$&window_start to=$&window_stop
meas tran idle_vdd avg i(vsupply) from=$&sleep_start to=$&sleep_stop
meas tran idle_vref avg i(vreference) from=$&sleep_start to=$&sleep_stop
meas tran conversion2_done when v(done)=0.5 rise=1 from=$&scan2
meas tran power2_on when v(xdut.power)=0.6 rise=1 from=$&window_start
meas tran power2_off when v(xdut.power)=0.6 fall=1 from=$&scan2
meas tran rail_charge integ i(vmeter_rail_supply) from=$&rail_start to=$&rail_stop
meas tran rail_idle avg i(vmeter_rail_supply) from=$&sleep_start to=$&sleep_stop
meas tran rail_start_v find v(mr_vddl) at=$&rail_start
meas tran header_off avg i(vmeter_header_rail) from=$&sleep_start to=$&sleep_stop
let conversion2_us = (conversion2_done - scan2) * 1e6
let window = window_stop - window_start
let vdd_volts = mean(v(vdd_source))
let vref_volts = mean(v(vref_source))
let sleep_vdd_na = -idle_vdd * 1e9
let sleep_vref_na = -idle_vref * 1e9
let on_us = (power2_off - power2_on) * 1e6
let rail_window = rail_stop - rail_start
let recharge_pj = -(rail_charge - rail_idle * rail_window) * vdd_volts * 1e12
let rail_start_mv = rail_start_v * 1000
let header_off_na = header_off * 1e9
let conversion_energy_pj = -((charge_vdd - idle_vdd * window) * vdd_volts + (charge_vref - idle_vref * window) * vref_volts) * 1e12
* Sleep is counted at 1.2 V for both rails, as the average-power figure is defined.
let sleep_nw = (sleep_vdd_na + sleep_vref_na) * 1.2
let analog_average_nw = conversion_energy_pj * 1e-12 * 38 * 1e9 + sleep_nw
print conversion2_us conversion_energy_pj sleep_vdd_na sleep_vref_na sleep_nw analog_average_nw
print on_us recharge_pj rail_start_mv header_off_na
.endc

.end
