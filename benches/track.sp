Suctrak tracking sequence

.param vdd=1.2 vref=1.0

* SCHEDULE
* scan is high for 12 us, 20 % over the 10 us limit on a conversion, so a conversion that meets the
* limit ends in done and one that misses it by more ends in overrun, and both fail their rows. The
* other benches keep 20 us. A sensor changes 1 us after the scan before it ends, while the pads are
* held at ground.
.param first=1u scan_high=12u scan_low=2u period={scan_high + scan_low}
.param change={first + scan_high + 1u}
.param stop={first + 7*period + scan_high + 1u}

* SENSOR CAPACITANCE OF EACH SCAN IN PF
* Equal pads at mid-scale, then the common-mode ends (a large and a small pad sum) with the code held.
* Then a difference held at coarse 9 over three scans, a step of one coarse LSB up to coarse 10, where
* coarse bits 1 and 2 both change, and back. The finger's 0.5 pF comes on top.
.param pad1_1=9.2 pad2_1=9.2
.param pad1_2=14.6 pad2_2=14.6
.param pad1_3=5 pad2_3=5
.param pad1_4=9.771 pad2_4=8.629
.param pad1_5=9.771 pad2_5=8.629
.param pad1_6=9.771 pad2_6=8.629
.param pad1_7=10.448 pad2_7=7.952
.param pad1_8=9.771 pad2_8=8.629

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
Bwindow2 window2 0 v = 0.5 * (tanh((time - ({change})) / 2e-9) - tanh((time - ({change}) - ({period})) / 2e-9))
Rswitch1_2 s1 sensor1_2 r='pow(10, 13 - 13 * v(window2))'
Rswitch2_2 s2 sensor2_2 r='pow(10, 13 - 13 * v(window2))'
C1_2 sensor1_2 0 {pad1_2 * 1p}
C2_2 sensor2_2 0 {pad2_2 * 1p}
Bwindow3 window3 0 v = 0.5 * (tanh((time - ({change + 1*period})) / 2e-9) - tanh((time - ({change + 1*period}) - ({period})) / 2e-9))
Rswitch1_3 s1 sensor1_3 r='pow(10, 13 - 13 * v(window3))'
Rswitch2_3 s2 sensor2_3 r='pow(10, 13 - 13 * v(window3))'
C1_3 sensor1_3 0 {pad1_3 * 1p}
C2_3 sensor2_3 0 {pad2_3 * 1p}
Bwindow4 window4 0 v = 0.5 * (tanh((time - ({change + 2*period})) / 2e-9) - tanh((time - ({change + 2*period}) - ({period})) / 2e-9))
Rswitch1_4 s1 sensor1_4 r='pow(10, 13 - 13 * v(window4))'
Rswitch2_4 s2 sensor2_4 r='pow(10, 13 - 13 * v(window4))'
C1_4 sensor1_4 0 {pad1_4 * 1p}
C2_4 sensor2_4 0 {pad2_4 * 1p}
Bwindow5 window5 0 v = 0.5 * (tanh((time - ({change + 3*period})) / 2e-9) - tanh((time - ({change + 3*period}) - ({period})) / 2e-9))
Rswitch1_5 s1 sensor1_5 r='pow(10, 13 - 13 * v(window5))'
Rswitch2_5 s2 sensor2_5 r='pow(10, 13 - 13 * v(window5))'
C1_5 sensor1_5 0 {pad1_5 * 1p}
C2_5 sensor2_5 0 {pad2_5 * 1p}
Bwindow6 window6 0 v = 0.5 * (tanh((time - ({change + 4*period})) / 2e-9) - tanh((time - ({change + 4*period}) - ({period})) / 2e-9))
Rswitch1_6 s1 sensor1_6 r='pow(10, 13 - 13 * v(window6))'
Rswitch2_6 s2 sensor2_6 r='pow(10, 13 - 13 * v(window6))'
C1_6 sensor1_6 0 {pad1_6 * 1p}
C2_6 sensor2_6 0 {pad2_6 * 1p}
Bwindow7 window7 0 v = 0.5 * (tanh((time - ({change + 5*period})) / 2e-9) - tanh((time - ({change + 5*period}) - ({period})) / 2e-9))
Rswitch1_7 s1 sensor1_7 r='pow(10, 13 - 13 * v(window7))'
Rswitch2_7 s2 sensor2_7 r='pow(10, 13 - 13 * v(window7))'
C1_7 sensor1_7 0 {pad1_7 * 1p}
C2_7 sensor2_7 0 {pad2_7 * 1p}
Bwindow8 window8 0 v = 0.5 * (1 + tanh((time - ({change + 6*period})) / 2e-9))
Rswitch1_8 s1 sensor1_8 r='pow(10, 13 - 13 * v(window8))'
Rswitch2_8 s2 sensor2_8 r='pow(10, 13 - 13 * v(window8))'
C1_8 sensor1_8 0 {pad1_8 * 1p}
C2_8 sensor2_8 0 {pad2_8 * 1p}

Vquiet finger_cm 0 0

.include fixture.sp
.include conversion_run.sp

.end
