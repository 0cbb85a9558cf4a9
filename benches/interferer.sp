Suctrak under a 50 kHz common-mode interferer

.param vdd=1.2 vref=1.0

* SCHEDULE
* Three quiet scans, then four under the interferer. The 23 us scan period against the 20 us
* interferer period lands each disturbed scan at another phase.
.param first=1u scan_high=20u scan_low=3u period={scan_high + scan_low}
.param interferer_start={first + 3*period - 1.5u}
.param stop={first + 6*period + scan_high + 2u}

* SENSOR CAPACITANCE IN PF
* 2 % pad mismatch. The finger's 0.5 pF comes on top.
.param pad1=9.2 pad2=9.384

* CONTROL
Vscan scan_source 0 pulse(0 {vdd} {first} 1n 1n {scan_high} {period})
Vrst rst_source 0 pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})

* SENSORS
C1 s1 0 {pad1 * 1p}
C2 s2 0 {pad2 * 1p}

* INTERFERER
* 200 mV peak to peak on both fingers
Vinterferer finger_cm 0 sin(0 0.1 50k {interferer_start})

.include fixture.sp
.include conversion_run.sp

.end
