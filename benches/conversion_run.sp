* CONVERTER RUN
* Shared by the converter benches, each of which sets stop.

* SOLVER PACING
* The charge on each pacing capacitor swings fast enough to bound the solver's step: under 2 ns
* while run is high, under about 0.2 ns while delay_short is in flight (step and tick differ) and
* while logic_power's rail detector climbs through its trip (rail_up between about 5 % and 95 % of
* the supply, ready still low), and under about 0.04 ns while the comparator decides (its clock
* high and its outputs still equal). The detector climbs at about 25 mV/ns, and the track bench at
* tt stopped on it in steps of 5 ns. The rail's pacing is exactly zero outside the trip: a factor
* that only tended to zero left a sine of microvolts, at the solver's voltage tolerance, which held
* the step short for as long as the rail stayed on. A detector trip or a latch decision taken in
* steps near its own time constant is a failure that ngspice 45 cannot retry from: delay_short's
* trip in steps of 0.5 to 4 ns, the latch regenerating from a 0.4 mV difference at ss_cold in steps
* of 0.2 ns, and the latch's tail nodes collapsing at tt in steps of 0.1 ns. Between scans the
* steps grow to the 10 ns ceiling. The pacing nodes are linear and connect to nothing else (design
* notes, Transient runs).
Bpace pace_drive 0 v = 1m * v(xdut.run) * sin(2 * pi * time / 10n)
Rpace pace_drive pace 1k
Cpace pace 0 1p
Bpace_short pace_short_drive 0 v = 20m * abs(v(xdut.step) - v(xdut.tick)) / {vdd} * sin(2 * pi * time / 2n)
Rpace_short pace_short_drive pace_short 1k
Cpace_short pace_short 0 1p
Bpace_rail pace_rail_drive 0 v = 25m * max(0, 4 * v(xdut.xpower.rail_up) / {vdd} * (1 - v(xdut.xpower.rail_up) / {vdd}) - 0.2)
+ * max(0, 1 - 2 * v(xdut.ready) / {vdd}) * sin(2 * pi * time / 2n)
Rpace_rail pace_rail_drive pace_rail 1k
Cpace_rail pace_rail 0 1p
Bpace_latch pace_latch_drive 0 v = 40m * v(xdut.clk) / {vdd} * (1 - abs(v(xdut.outp) - v(xdut.outn)) / {vdd}) * sin(2 * pi * time / 0.25n)
Rpace_latch pace_latch_drive pace_latch 1k
Cpace_latch pace_latch 0 1p

.tran 10n {stop} 0 10n

.control
save scan done overrun coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ pad1 pad2 xdut.reset xdut.pull
+ xdut.c1_3 xdut.c1_2 xdut.c1_1 xdut.c1_0 xdut.c2_3 xdut.c2_2 xdut.c2_1 xdut.c2_0
+ xdut.f1_5 xdut.f1_4 xdut.f1_3 xdut.f1_2 xdut.f1_1 xdut.f1_0 xdut.f2_5 xdut.f2_4 xdut.f2_3 xdut.f2_2 xdut.f2_1 xdut.f2_0
+ xdut.xfront.zbot1 xdut.xfront.zbot2
+ i(vmeter_cz1) i(vmeter_pad1) i(vmeter_comp) i(vmeter_fine_top1) i(vmeter_coarse_top1)
+ i(vmeter_fine_f15) i(vmeter_fine_f14) i(vmeter_fine_f13) i(vmeter_fine_f12) i(vmeter_fine_f11) i(vmeter_fine_f10)
+ i(vmeter_coarse_c13) i(vmeter_coarse_c12) i(vmeter_coarse_c11) i(vmeter_coarse_c10)
run

* METERS
* The meters are read before linearize, which leaves a new plot without their currents. The switched
* totals sum the bottom-plate currents of side 1, so the top plates' wiring stays out of them.
let fine_switched = i(vmeter_fine_f15) + i(vmeter_fine_f14) + i(vmeter_fine_f13) + i(vmeter_fine_f12)
+ + i(vmeter_fine_f11) + i(vmeter_fine_f10)
let coarse_switched = i(vmeter_coarse_c13) + i(vmeter_coarse_c12) + i(vmeter_coarse_c11) + i(vmeter_coarse_c10)
meas tran meter_cz_base integ i(vmeter_cz1) from=100n to=200n
meas tran meter_cz_step integ i(vmeter_cz1) from=200n to=300n
meas tran meter_pad_base integ i(vmeter_pad1) from=100n to=200n
meas tran meter_pad_step integ i(vmeter_pad1) from=200n to=300n
meas tran meter_comparator_base integ i(vmeter_comp) from=100n to=200n
meas tran meter_comparator_step integ i(vmeter_comp) from=200n to=300n
meas tran meter_fine_base integ i(vmeter_fine_top1) from=100n to=200n
meas tran meter_fine_step integ i(vmeter_fine_top1) from=200n to=300n
meas tran meter_unit_base integ i(vmeter_fine_f10) from=100n to=200n
meas tran meter_unit_step integ i(vmeter_fine_f10) from=200n to=300n
meas tran meter_coarse_base integ i(vmeter_coarse_top1) from=100n to=200n
meas tran meter_coarse_step integ i(vmeter_coarse_top1) from=200n to=300n
meas tran meter_fine_switched_base integ fine_switched from=100n to=200n
meas tran meter_fine_switched_step integ fine_switched from=200n to=300n
meas tran meter_coarse_switched_base integ coarse_switched from=100n to=200n
meas tran meter_coarse_switched_step integ coarse_switched from=200n to=300n
let meter_cz_ff = abs(meter_cz_step - meter_cz_base) / 0.05 * 1e15
let meter_pad_ff = abs(meter_pad_step - meter_pad_base) / 0.05 * 1e15
let meter_comparator_ff = abs(meter_comparator_step - meter_comparator_base) / 0.05 * 1e15
let meter_fine_ff = abs(meter_fine_step - meter_fine_base) / 0.05 * 1e15
let meter_unit_ff = abs(meter_unit_step - meter_unit_base) / 0.05 * 1e15
let meter_coarse_ff = abs(meter_coarse_step - meter_coarse_base) / 0.05 * 1e15
let meter_fine_switched_ff = abs(meter_fine_switched_step - meter_fine_switched_base) / 0.05 * 1e15
let meter_coarse_switched_ff = abs(meter_coarse_switched_step - meter_coarse_switched_base) / 0.05 * 1e15
print meter_cz_ff meter_pad_ff meter_comparator_ff meter_fine_ff meter_unit_ff meter_coarse_ff
print meter_fine_switched_ff meter_coarse_switched_ff

* PAD EXCURSION
* Taken after reset, because the logic is unknown at power-up.
meas tran pad1_min min v(pad1) from=0.5u
meas tran pad2_min min v(pad2) from=0.5u
let pad_min_mv = min(pad1_min, pad2_min) * 1000
print pad_min_mv

* WAVEFORMS
set wr_singlescale
set wr_vecnames
let plates = v(xdut.c1_3) + v(xdut.c1_2) + v(xdut.c1_1) + v(xdut.c1_0) + v(xdut.c2_3) + v(xdut.c2_2)
+ + v(xdut.c2_1) + v(xdut.c2_0) + v(xdut.f1_5) + v(xdut.f1_4) + v(xdut.f1_3) + v(xdut.f1_2) + v(xdut.f1_1)
+ + v(xdut.f1_0) + v(xdut.f2_5) + v(xdut.f2_4) + v(xdut.f2_3) + v(xdut.f2_2) + v(xdut.f2_1) + v(xdut.f2_0)
+ + v(xdut.xfront.zbot1) + v(xdut.xfront.zbot2)
linearize scan done overrun coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 xdut.reset xdut.pull plates pad1 pad2
wrdata conversions.dat scan done overrun coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 xdut.reset xdut.pull plates pad1 pad2
.endc
