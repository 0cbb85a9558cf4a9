* SUPPLIES
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 10
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* CONTROL INPUTS
Rscan scan_source scan 1k
Rrst rst_source rst_n 1k

* WAKE INPUTS
* Threshold 16 (a third of a coarse LSB), so a one-coarse-LSB change of the pads wakes the
* controller, and ack held low.
Vack ack_source 0 0
Rack ack_source ack 1k
Vthreshold_high threshold_high 0 {vdd}
Rthreshold_5 0 threshold_5 1k
Rthreshold_4 threshold_high threshold_4 1k
Rthreshold_3 0 threshold_3 1k
Rthreshold_2 0 threshold_2 1k
Rthreshold_1 0 threshold_1 1k
Rthreshold_0 0 threshold_0 1k

* PADS
Rpad1 pad1 s1 1k
Rpad2 pad2 s2 1k

* FINGER NOISE
* Seeded random steps every 500 ns, smoothed by 100 ns, ride on the common-mode node finger_cm. They start
* 37 ns late, because a step that coincides with a corner of another source stops the solver.
Vfinger1 finger1_raw finger_cm dc 0 trrandom(2 500n 37n 5m 0)
Vfinger2 finger2_raw finger_cm dc 0 trrandom(2 500n 37n 5m 0)
Rfinger1 finger1_raw finger1 10k
Rfinger2 finger2_raw finger2 10k
Csmooth1 finger1 0 10p
Csmooth2 finger2 0 10p
Cfinger1 finger1 s1 0.5p
Cfinger2 finger2 s2 0.5p

* CONVERTER
xdut pad1 pad2 scan rst_n ack threshold_5 threshold_4 threshold_3 threshold_2 threshold_1 threshold_0
+ coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 done overrun wake
+ vref vdd 0 suctrak
Cload_coarse_3 coarse_3 0 20f
Cload_coarse_2 coarse_2 0 20f
Cload_coarse_1 coarse_1 0 20f
Cload_coarse_0 coarse_0 0 20f
Cload_fine_5 fine_5 0 20f
Cload_fine_4 fine_4 0 20f
Cload_fine_3 fine_3 0 20f
Cload_fine_2 fine_2 0 20f
Cload_fine_1 fine_1 0 20f
Cload_fine_0 fine_0 0 20f
Cload_done done 0 20f
Cload_overrun overrun 0 20f
Cload_wake wake 0 20f
.include ../cells/suctrak.sp

* KIT AND BLOCKS FOR A RUN BY HAND
* Typical corner. signoff replaces these lines with the corner and the blocks of its run. The fine
* CDAC is its extracted netlist (make extracted).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/pad_frontend.sp
.include ../cells/cdac_coarse.sp
.include ../build/extracted/cdac_fine.spice
.include ../cells/cdac_driver.sp
.include ../cells/comparator.sp
.include ../cells/delay_settle.sp
.include ../cells/delay_short.sp
.include ../cells/logic_power.sp
.include ../cells/keep.sp

* CO-SIMULATED LOGIC
* The outputs change 1 ns after the inputs, about a routed gate's delay. With 10 ps the solver could
* back up past an event that Icarus had already taken.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/suctrak_cosim.vvp"] delay=1n
.include capacitance_meters.sp
