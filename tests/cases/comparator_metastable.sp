Comparator clocked 200 times with both inputs at 3.10 mV

* The latch regenerates from almost no difference on every clock. With the options of the run folder's
* .spiceinit at "method=gear reltol=1e-4 xtrtol=7" and this 100 ns step ceiling, ngspice 45 stops at
* 15.35 us, on the 154th clock, with "Timestep too small". Run it from a folder that holds the kit's
* .spiceinit with the options appended, with PDK=ihp-sg13g2. The comparator is the one of the time
* when the case was reduced, before its latch capacitors; with them, the case runs through under
* the old options as well (tests/test_reduced_case.py runs both).

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include comparator_without_latch_capacitors.sp
.temp 27
.param vdd=1.2

Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 10
Vinp inp 0 3.1m
Vinn inn 0 3.1m

* CLOCK
* 200 clocks of 100 ns, high for 40 ns, with 2 ns edges through a kit buffer
Vclock clock_source 0 pulse(0 {vdd} 50n 2n 2n 40n 100n)
Xclock clk clock_source vdd 0 sg13g2_buf_2

Xdut inp inn clk outp outn vdd 0 comparator
Xloadp outp_logic outp vdd 0 sg13g2_buf_1
Xloadn outn_logic outn vdd 0 sg13g2_buf_1

.control
tran 10n 20.05u 0 100n
.endc

.end
