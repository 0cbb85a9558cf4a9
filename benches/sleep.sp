Sleep current of each always-on block between scans

.param vdd=1.2 vref=1.0

* SCHEDULE
* keep is reset at the start and then holds. Every block rests as the isolation holds it while
* ready is low, with the gated rail at 0 V as the logic's leakage leaves it between scans. The
* currents are read over the last 20 us, long after every node has settled.
.param reset_end=200n stop=50u
.csparam read_from={stop - 20u} read_to={stop}

* SUPPLIES
* One source a group, on its own net, so that each current is that group's alone.
Vfront_vdd front_vdd 0 {vdd}
Vfront_vref front_vref 0 {vref}
Vdriver_vdd driver_vdd 0 {vdd}
Vdriver_vref driver_vref 0 {vref}
Vcomparator comparator_vdd 0 {vdd}
Vsettle settle_vdd 0 {vdd}
Vshort short_vdd 0 {vdd}
Vpower power_vdd 0 {vdd}
Vkeep keep_vdd 0 {vdd}
Vbuffers buffers_vdd 0 {vdd}
Visolation isolation_vdd 0 {vdd}
Vgated vddl 0 0
Vbench bench_vdd 0 {vdd}

* INPUT PINS
* scan and ack low, rst_n high after its pulse, each through the input buffer that the top gives it
Vscan scan_pin 0 0
Vack ack_pin 0 0
Vrst rst_pin 0 pwl(0 0 {reset_end} 0 {reset_end + 1n} {vdd})
xbscan scan scan_pin buffers_vdd 0 sg13g2_buf_1
xback ack ack_pin buffers_vdd 0 sg13g2_buf_1
xbrst rst_n rst_pin buffers_vdd 0 sg13g2_buf_1

* LOGIC POWER
* busy comes from its isolation gate
xpower scan busy power ready ready_b vddl power_vdd 0 logic_power

* ISOLATION
* The gated outputs sit at the dead rail's 0 V.
xireset reset 0 ready isolation_vdd 0 sg13g2_nand2_1
xipull pull 0 ready_b isolation_vdd 0 sg13g2_nor2_2
xirun run 0 ready_b isolation_vdd 0 sg13g2_nor2_1
xireq req 0 ready_b isolation_vdd 0 sg13g2_nor2_1
xistep step 0 ready_b isolation_vdd 0 sg13g2_nor2_1
xistrobe clk 0 ready_b isolation_vdd 0 sg13g2_nor2_2
xisave save 0 ready_b isolation_vdd 0 sg13g2_nor2_1
xibusy busy 0 ready isolation_vdd 0 sg13g2_and2_1
xic3 code_n_9 0 ready isolation_vdd 0 sg13g2_nand2_1
xic2 code_n_8 0 ready isolation_vdd 0 sg13g2_nand2_1
xic1 code_n_7 0 ready isolation_vdd 0 sg13g2_nand2_1
xic0 code_n_6 0 ready isolation_vdd 0 sg13g2_nand2_1
xif5 code_n_5 0 ready isolation_vdd 0 sg13g2_nand2_1
xif4 code_n_4 0 ready isolation_vdd 0 sg13g2_nand2_1
xif3 code_n_3 0 ready isolation_vdd 0 sg13g2_nand2_1
xif2 code_n_2 0 ready isolation_vdd 0 sg13g2_nand2_1
xif1 code_n_1 0 ready isolation_vdd 0 sg13g2_nand2_1
xif0 code_n_0 0 ready isolation_vdd 0 sg13g2_nand2_1

* ANALOG BLOCKS
* The pads are grounded by the reset switches, behind their sensors.
xfront pad1 pad2 reset pull front_vref front_vdd 0 pad_frontend
Rpad1 pad1 s1 1k
Rpad2 pad2 s2 1k
Csensor1 s1 0 9.7p
Csensor2 s2 0 9.7p
xcoarse pad1 pad2 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 cdac_coarse
xfine pad1 pad2 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 0 cdac_fine
xdriver code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2 code_n_1 code_n_0 pull
+ c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0
+ driver_vref driver_vdd 0 cdac_driver
xcomp pad1 pad2 clk outp outn comparator_vdd 0 comparator
xsettle req sampled run settle_vdd 0 delay_settle
xshort step tick run short_vdd 0 delay_short

* KEEP
* Its new code comes from the isolation gates and the rest from inverters on the dead rail, and its
* outputs meet the gated cells that read them, whose gate leakage keep supplies.
xkeep code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2
+ code_n_1 code_n_0 sum_in_n_5 sum_in_n_4 sum_in_n_3 sum_in_n_2 sum_in_n_1 sum_in_n_0 sign_in_n pending_in_n
+ outcome_in_n_1 outcome_in_n_0 wake_set_n save rst_n ack reset
+ coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 sum_5 sum_4 sum_3 sum_2 sum_1 sum_0
+ sign pending outcome_1 outcome_0 wake done overrun keep_vdd 0 keep
xk10 sum_in_n_5 0 vddl 0 sg13g2_inv_1
xk11 sum_in_n_4 0 vddl 0 sg13g2_inv_1
xk12 sum_in_n_3 0 vddl 0 sg13g2_inv_1
xk13 sum_in_n_2 0 vddl 0 sg13g2_inv_1
xk14 sum_in_n_1 0 vddl 0 sg13g2_inv_1
xk15 sum_in_n_0 0 vddl 0 sg13g2_inv_1
xk16 sign_in_n 0 vddl 0 sg13g2_inv_1
xk17 pending_in_n 0 vddl 0 sg13g2_inv_1
xk18 outcome_in_n_1 0 vddl 0 sg13g2_inv_1
xk19 outcome_in_n_0 0 vddl 0 sg13g2_inv_1
xk20 wake_set_n 0 vddl 0 sg13g2_inv_1
xr0 restore_0 coarse_3 vddl 0 sg13g2_inv_1
xr1 restore_1 coarse_2 vddl 0 sg13g2_inv_1
xr2 restore_2 coarse_1 vddl 0 sg13g2_inv_1
xr3 restore_3 coarse_0 vddl 0 sg13g2_inv_1
xr4 restore_4 fine_5 vddl 0 sg13g2_inv_1
xr5 restore_5 fine_4 vddl 0 sg13g2_inv_1
xr6 restore_6 fine_3 vddl 0 sg13g2_inv_1
xr7 restore_7 fine_2 vddl 0 sg13g2_inv_1
xr8 restore_8 fine_1 vddl 0 sg13g2_inv_1
xr9 restore_9 fine_0 vddl 0 sg13g2_inv_1
xr10 restore_10 sum_5 vddl 0 sg13g2_inv_1
xr11 restore_11 sum_4 vddl 0 sg13g2_inv_1
xr12 restore_12 sum_3 vddl 0 sg13g2_inv_1
xr13 restore_13 sum_2 vddl 0 sg13g2_inv_1
xr14 restore_14 sum_1 vddl 0 sg13g2_inv_1
xr15 restore_15 sum_0 vddl 0 sg13g2_inv_1
xr16 restore_16 sign vddl 0 sg13g2_inv_1
xr17 restore_17 pending vddl 0 sg13g2_inv_1
xr18 restore_18 outcome_1 vddl 0 sg13g2_inv_1
xr19 restore_19 outcome_0 vddl 0 sg13g2_inv_1

* LOADS
* The chains' outputs meet the logic's input buffers on the dead rail, and the pins their loads.
xbcmpp outp_buffered outp vddl 0 sg13g2_buf_1
xbcmpn outn_buffered outn vddl 0 sg13g2_buf_1
xbtick tick_buffered tick vddl 0 sg13g2_buf_1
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

.tran 10n {stop} 0 100n

.control
run
meas tran front_vdd avg i(vfront_vdd) from=$&read_from to=$&read_to
meas tran front_vref avg i(vfront_vref) from=$&read_from to=$&read_to
meas tran driver_vdd avg i(vdriver_vdd) from=$&read_from to=$&read_to
meas tran driver_vref avg i(vdriver_vref) from=$&read_from to=$&read_to
meas tran comparator avg i(vcomparator) from=$&read_from to=$&read_to
meas tran settle avg i(vsettle) from=$&read_from to=$&read_to
meas tran short avg i(vshort) from=$&read_from to=$&read_to
meas tran power avg i(vpower) from=$&read_from to=$&read_to
meas tran keep avg i(vkeep) from=$&read_from to=$&read_to
meas tran buffers avg i(vbuffers) from=$&read_from to=$&read_to
meas tran isolation avg i(visolation) from=$&read_from to=$&read_to
let sleep_pad_frontend_na = -(front_vdd + front_vref) * 1e9
let sleep_cdac_driver_na = -(driver_vdd + driver_vref) * 1e9
let sleep_comparator_na = -comparator * 1e9
let sleep_delay_settle_na = -settle * 1e9
let sleep_delay_short_na = -short * 1e9
let sleep_logic_power_na = -power * 1e9
let sleep_keep_na = -keep * 1e9
let sleep_input_buffers_na = -buffers * 1e9
let sleep_isolation_na = -isolation * 1e9
let sleep_blocks_na = sleep_pad_frontend_na + sleep_cdac_driver_na + sleep_comparator_na + sleep_delay_settle_na
+ + sleep_delay_short_na + sleep_logic_power_na + sleep_keep_na + sleep_input_buffers_na + sleep_isolation_na
print sleep_pad_frontend_na sleep_cdac_driver_na sleep_comparator_na sleep_delay_settle_na sleep_delay_short_na
print sleep_logic_power_na sleep_keep_na sleep_input_buffers_na sleep_isolation_na sleep_blocks_na
.endc

.end
