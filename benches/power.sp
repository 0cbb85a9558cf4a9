Suctrak conversion energy and sleep current
* Written by scripts/make_benches.py from its scan schedule; change the script, not this deck.

.param vdd=1.2 vref=1.0

* CONTROL
Vscan scan_source 0 pwl(0 0 1.0000u 0 1.0010u {vdd} 21.0000u {vdd} 21.0010u 0 24.0000u 0 24.0010u {vdd} 44.0000u {vdd} 44.0010u 0)
Vrst rst_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})

* SENSORS
* Each sensor is 5 pF plus capacitors that ideal switches connect while the pads are grounded.
Cbase1 s1 0 5p
Cbase2 s2 0 5p
Sp1l0 s1 np1l0 gp1l0 0 sensor_switch
Cp1l0 np1l0 0 4.2p
Vp1l0 gp1l0 0 dc 1
Sp2l0 s2 np2l0 gp2l0 0 sensor_switch
Cp2l0 np2l0 0 4.2p
Vp2l0 gp2l0 0 dc 1

Vquiet finger_cm 0 0

.include fixture.sp

.control
save i(vsupply) i(vreference) done v(vdd_source) v(vref_source)
tran 10n 74.0000u 0 100n
meas tran charge_vdd integ i(vsupply) from=23.5000u to=46.5000u
meas tran charge_vref integ i(vreference) from=23.5000u to=46.5000u
meas tran idle_vdd avg i(vsupply) from=54.0000u to=73.0000u
meas tran idle_vref avg i(vreference) from=54.0000u to=73.0000u
meas tran conversion2_done when v(done)=0.5 rise=1 from=24.0000u
let conversion2_us = (conversion2_done - 2.4e-05) * 1e6
let window = 2.3e-05
let vdd_volts = mean(v(vdd_source))
let vref_volts = mean(v(vref_source))
let sleep_vdd_na = -idle_vdd * 1e9
let sleep_vref_na = -idle_vref * 1e9
let conversion_energy_pj = -((charge_vdd - idle_vdd * window) * vdd_volts + (charge_vref - idle_vref * window) * vref_volts) * 1e12
* Sleep is counted at 1.2 V for both rails, as the average-power figure is defined.
let sleep_nw = (sleep_vdd_na + sleep_vref_na) * 1.2
let analog_average_nw = conversion_energy_pj * 1e-12 * 38 * 1e9 + sleep_nw
print conversion2_us conversion_energy_pj sleep_vdd_na sleep_vref_na sleep_nw analog_average_nw
.endc

.end
