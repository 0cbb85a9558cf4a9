Suctrak response to a 3 pF differential step

.param vdd=1.2 vref=1.0

* SCHEDULE
* The sensors change 1.5 us after the first scan ends, while the pads are held at ground.
.param first=1u scan_high=20u scan_low=3u period={scan_high + scan_low}
.param change={first + scan_high + 1.5u}
.param stop={first + period + scan_high + 2u}

* SENSOR CAPACITANCE OF EACH SCAN IN PF
* The pad difference steps from -1.5 pF to +1.5 pF at a constant pad sum of 18.4 pF, so the step is
* centred on mid-scale and starts from a code other than the one reset leaves. The finger's 0.5 pF
* comes on top.
.param pad1_1=8.45 pad2_1=9.95
.param pad1_2=9.95 pad2_2=8.45

* CONTROL
Vscan scan_source 0 pulse(0 {vdd} {first} 1n 1n {scan_high} {period})
Vrst rst_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})

* SENSORS
* Each scan's pair of sensor capacitors is connected through a resistor that falls smoothly from
* 10 Tohm to 1 ohm as its window rises, and each window is a smooth step in time with no corner.
* An ideal switch, and then the corner of a pulse window, stopped the step bench at its sensor
* change (design notes, Transient runs).
Bwindow1 window1 0 v = 1 - 0.5 * (1 + tanh((time - ({change})) / 2e-9))
Rswitch1_1 s1 sensor1_1 r='pow(10, 13 - 13 * v(window1))'
Rswitch2_1 s2 sensor2_1 r='pow(10, 13 - 13 * v(window1))'
C1_1 sensor1_1 0 {pad1_1 * 1p}
C2_1 sensor2_1 0 {pad2_1 * 1p}
Bwindow2 window2 0 v = 0.5 * (1 + tanh((time - ({change})) / 2e-9))
Rswitch1_2 s1 sensor1_2 r='pow(10, 13 - 13 * v(window2))'
Rswitch2_2 s2 sensor2_2 r='pow(10, 13 - 13 * v(window2))'
C1_2 sensor1_2 0 {pad1_2 * 1p}
C2_2 sensor2_2 0 {pad2_2 * 1p}

Vquiet finger_cm 0 0

.include fixture.sp
.include conversion_run.sp

.end
