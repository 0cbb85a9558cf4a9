.subckt suctrak pad1 pad2 scan rst_n ack threshold_5 threshold_4 threshold_3 threshold_2 threshold_1 threshold_0
+ coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 done overrun wake vref vdd vss

* ANALOG BLOCKS
xfront pad1 pad2 reset pull vref vdd vss pad_frontend
xcoarse pad1 pad2 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 cdac_coarse
xfine pad1 pad2 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 vss cdac_fine
xdriver code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2 code_n_1 code_n_0 pull
+ c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0
+ vref vdd vss cdac_driver
xcomp pad1 pad2 clk outp outn vdd vss comparator
xsettle req sampled run vdd vss delay_settle
xshort step tick run vdd vss delay_short

* LOGIC POWER AND KEEP
* The logic runs on vddl, which the header switches on from a scan edge to the end of the logic's
* work. keep holds what must survive between scans and drives the code, done, overrun and wake pins.
xpower scan_buffered busy power ready ready_b vddl vdd vss logic_power
xkeep code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2
+ code_n_1 code_n_0 sum_in_n_5 sum_in_n_4 sum_in_n_3 sum_in_n_2 sum_in_n_1 sum_in_n_0 sign_in_n pending_in_n
+ outcome_in_n_1 outcome_in_n_0 wake_set_n save rst_n_buffered ack_buffered reset
+ coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 sum_5 sum_4 sum_3 sum_2 sum_1 sum_0
+ sign pending outcome_1 outcome_0 wake done overrun vdd vss keep

* LOGIC INPUTS
* Every input of the logic but sampled, power and the kept values is taken from a kit cell, so the
* analog nets see a real gate load. The bridge reads sampled directly, because its edge is a slow
* ramp by design (delay_settle), and a kit buffer would flip by itself inside one solver step. power
* is read only to take the logic's state away when the header turns off. Inputs that feed
* only the gated logic are buffered on vddl, because an unpowered kit cell's input takes only gate
* charge, while scan, rst_n and ack also reach the always-on blocks. The kept values reach the bridge
* straight from keep, with the restore loads below.
xbscan scan_buffered scan vdd vss sg13g2_buf_1
xbrst rst_n_buffered rst_n vdd vss sg13g2_buf_1
xback ack_buffered ack vdd vss sg13g2_buf_1
xbready ready_buffered ready vddl vss sg13g2_buf_1
xbcmpp outp_buffered outp vddl vss sg13g2_buf_1
xbcmpn outn_buffered outn vddl vss sg13g2_buf_1
xbtick tick_buffered tick vddl vss sg13g2_buf_1
xbth5 threshold5_buffered threshold_5 vddl vss sg13g2_buf_1
xbth4 threshold4_buffered threshold_4 vddl vss sg13g2_buf_1
xbth3 threshold3_buffered threshold_3 vddl vss sg13g2_buf_1
xbth2 threshold2_buffered threshold_2 vddl vss sg13g2_buf_1
xbth1 threshold1_buffered threshold_1 vddl vss sg13g2_buf_1
xbth0 threshold0_buffered threshold_0 vddl vss sg13g2_buf_1
aadc [power rst_n_buffered ready_buffered scan_buffered outp_buffered outn_buffered tick_buffered sampled ack_buffered
+ threshold5_buffered threshold4_buffered threshold3_buffered threshold2_buffered threshold1_buffered threshold0_buffered
+ coarse_3 coarse_2 coarse_1 coarse_0 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 sum_5 sum_4 sum_3 sum_2 sum_1 sum_0
+ sign pending outcome_1 outcome_0]
+ [d_power d_rst_n d_ready d_scan d_outp d_outn d_tick d_sampled d_ack d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_kc3 d_kc2 d_kc1 d_kc0 d_kf5 d_kf4 d_kf3 d_kf2 d_kf1 d_kf0 d_ks5 d_ks4 d_ks3 d_ks2 d_ks1 d_ks0
+ d_ksign d_kpending d_ko1 d_ko0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* LOGIC
* Bit order follows the RTL vectors, most significant bit first. The model line of the co-simulated
* logic is in the bench fixture, because it names the compiled image in the build folder.
alogic [d_power d_rst_n d_ready d_scan d_outp d_outn d_tick d_sampled d_ack d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_kc3 d_kc2 d_kc1 d_kc0 d_kf5 d_kf4 d_kf3 d_kf2 d_kf1 d_kf0 d_ks5 d_ks4 d_ks3 d_ks2 d_ks1 d_ks0
+ d_ksign d_kpending d_ko1 d_ko0]
+ [d_reset_n d_pull_n d_run_n d_req_n d_step_n d_strobe_n d_save_n d_busy d_c3 d_c2 d_c1 d_c0
+ d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_sign d_pending d_o1 d_o0 d_wake_set] logic

* LOGIC OUTPUTS
* The bridges stand for the gated cells' outputs, which float at the middle level while the rail is
* off. The control bits leave the logic active low, but busy leaves it active high: the bridges
* start low, so the operating point finds the rail off, where an active-low busy let it find power,
* ready and busy holding each other on, with the logic not yet reset.
adac [d_reset_n d_pull_n d_run_n d_req_n d_step_n d_strobe_n d_save_n d_busy d_c3 d_c2 d_c1 d_c0
+ d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_sign d_pending d_o1 d_o0 d_wake_set]
+ [reset_n_gated pull_n_gated run_n_gated req_n_gated step_n_gated strobe_n_gated save_n_gated busy_gated
+ c3_gated c2_gated c1_gated c0_gated f5_gated f4_gated f3_gated f2_gated f1_gated f0_gated
+ s5_gated s4_gated s3_gated s2_gated s1_gated s0_gated sign_gated pending_gated o1_gated o0_gated wake_set_gated]
+ from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ISOLATION
* One kit gate on vdd for each output that reaches an always-on block, holding it at rest while ready
* is low: the pad switches closed, everything else low. Each gate takes the place of the inverter
* that an active-low output needs anyway. cdac_driver takes the inverted code, which may rest at any
* level because pull is low, so its gates are NANDs on ready, resting high. ready_b then drives only
* the gates that must rest low, and its driver's share of their gate leakage falls by 0.2 nA at tt.
xireset reset reset_n_gated ready vdd vss sg13g2_nand2_1
xipull pull pull_n_gated ready_b vdd vss sg13g2_nor2_2
xirun run run_n_gated ready_b vdd vss sg13g2_nor2_1
xireq req req_n_gated ready_b vdd vss sg13g2_nor2_1
xistep step step_n_gated ready_b vdd vss sg13g2_nor2_1
xistrobe clk strobe_n_gated ready_b vdd vss sg13g2_nor2_2
xisave save save_n_gated ready_b vdd vss sg13g2_nor2_1
xibusy busy busy_gated ready vdd vss sg13g2_and2_1
xic3 code_n_9 c3_gated ready vdd vss sg13g2_nand2_1
xic2 code_n_8 c2_gated ready vdd vss sg13g2_nand2_1
xic1 code_n_7 c1_gated ready vdd vss sg13g2_nand2_1
xic0 code_n_6 c0_gated ready vdd vss sg13g2_nand2_1
xif5 code_n_5 f5_gated ready vdd vss sg13g2_nand2_1
xif4 code_n_4 f4_gated ready vdd vss sg13g2_nand2_1
xif3 code_n_3 f3_gated ready vdd vss sg13g2_nand2_1
xif2 code_n_2 f2_gated ready vdd vss sg13g2_nand2_1
xif1 code_n_1 f1_gated ready vdd vss sg13g2_nand2_1
xif0 code_n_0 f0_gated ready vdd vss sg13g2_nand2_1

* KEEP INPUTS
* keep takes the code inverted from the isolation gates that feed cdac_driver, which hold it while
* ready is low, when keep's inputs are closed anyway. The gated cells on vddl hand it the rest.
xks5 sum_in_n_5 s5_gated vddl vss sg13g2_inv_1
xks4 sum_in_n_4 s4_gated vddl vss sg13g2_inv_1
xks3 sum_in_n_3 s3_gated vddl vss sg13g2_inv_1
xks2 sum_in_n_2 s2_gated vddl vss sg13g2_inv_1
xks1 sum_in_n_1 s1_gated vddl vss sg13g2_inv_1
xks0 sum_in_n_0 s0_gated vddl vss sg13g2_inv_1
xksign sign_in_n sign_gated vddl vss sg13g2_inv_1
xkpending pending_in_n pending_gated vddl vss sg13g2_inv_1
xko1 outcome_in_n_1 o1_gated vddl vss sg13g2_inv_1
xko0 outcome_in_n_0 o0_gated vddl vss sg13g2_inv_1
xkwake_set wake_set_n wake_set_gated vddl vss sg13g2_inv_1

* RESTORE LOADS
* The gated cells that read the kept values, on vddl. The bridges read keep's outputs directly,
* and each kit inverter stands for the gates that a kept value meets in the routed logic: their
* gate leakage is drawn from keep between scans too, while the rail is off.
xrcoarse3 restore_coarse_3 coarse_3 vddl vss sg13g2_inv_1
xrcoarse2 restore_coarse_2 coarse_2 vddl vss sg13g2_inv_1
xrcoarse1 restore_coarse_1 coarse_1 vddl vss sg13g2_inv_1
xrcoarse0 restore_coarse_0 coarse_0 vddl vss sg13g2_inv_1
xrfine5 restore_fine_5 fine_5 vddl vss sg13g2_inv_1
xrfine4 restore_fine_4 fine_4 vddl vss sg13g2_inv_1
xrfine3 restore_fine_3 fine_3 vddl vss sg13g2_inv_1
xrfine2 restore_fine_2 fine_2 vddl vss sg13g2_inv_1
xrfine1 restore_fine_1 fine_1 vddl vss sg13g2_inv_1
xrfine0 restore_fine_0 fine_0 vddl vss sg13g2_inv_1
xrsum5 restore_sum_5 sum_5 vddl vss sg13g2_inv_1
xrsum4 restore_sum_4 sum_4 vddl vss sg13g2_inv_1
xrsum3 restore_sum_3 sum_3 vddl vss sg13g2_inv_1
xrsum2 restore_sum_2 sum_2 vddl vss sg13g2_inv_1
xrsum1 restore_sum_1 sum_1 vddl vss sg13g2_inv_1
xrsum0 restore_sum_0 sum_0 vddl vss sg13g2_inv_1
xrsign restore_sign sign vddl vss sg13g2_inv_1
xrpending restore_pending pending vddl vss sg13g2_inv_1
xroutcome1 restore_outcome_1 outcome_1 vddl vss sg13g2_inv_1
xroutcome0 restore_outcome_0 outcome_0 vddl vss sg13g2_inv_1

* WIRE LOADS
XCWready ready vss cparasitic c=10f
XCWreadyb ready_b vss cparasitic c=30f
XCWpower power vss cparasitic c=5f
XCWsave save vss cparasitic c=10f
XCWbusy busy vss cparasitic c=5f
XCWsum_5 sum_5 vss cparasitic c=5f
XCWsum_4 sum_4 vss cparasitic c=5f
XCWsum_3 sum_3 vss cparasitic c=5f
XCWsum_2 sum_2 vss cparasitic c=5f
XCWsum_1 sum_1 vss cparasitic c=5f
XCWsum_0 sum_0 vss cparasitic c=5f
XCWsign sign vss cparasitic c=5f
XCWpending pending vss cparasitic c=5f
XCWoutcome_1 outcome_1 vss cparasitic c=5f
XCWoutcome_0 outcome_0 vss cparasitic c=5f
XCWk10 sum_in_n_5 vss cparasitic c=3f
XCWk11 sum_in_n_4 vss cparasitic c=3f
XCWk12 sum_in_n_3 vss cparasitic c=3f
XCWk13 sum_in_n_2 vss cparasitic c=3f
XCWk14 sum_in_n_1 vss cparasitic c=3f
XCWk15 sum_in_n_0 vss cparasitic c=3f
XCWk16 sign_in_n vss cparasitic c=3f
XCWk17 pending_in_n vss cparasitic c=3f
XCWk18 outcome_in_n_1 vss cparasitic c=3f
XCWk19 outcome_in_n_0 vss cparasitic c=3f
XCWk20 wake_set_n vss cparasitic c=3f
XCWc13 c1_3 vss cparasitic c=20f
XCWc12 c1_2 vss cparasitic c=12f
XCWc11 c1_1 vss cparasitic c=8f
XCWc10 c1_0 vss cparasitic c=6f
XCWc23 c2_3 vss cparasitic c=20f
XCWc22 c2_2 vss cparasitic c=12f
XCWc21 c2_1 vss cparasitic c=8f
XCWc20 c2_0 vss cparasitic c=6f
XCWf15 f1_5 vss cparasitic c=6f
XCWf14 f1_4 vss cparasitic c=5f
XCWf13 f1_3 vss cparasitic c=5f
XCWf12 f1_2 vss cparasitic c=5f
XCWf11 f1_1 vss cparasitic c=5f
XCWf10 f1_0 vss cparasitic c=5f
XCWf25 f2_5 vss cparasitic c=6f
XCWf24 f2_4 vss cparasitic c=5f
XCWf23 f2_3 vss cparasitic c=5f
XCWf22 f2_2 vss cparasitic c=5f
XCWf21 f2_1 vss cparasitic c=5f
XCWf20 f2_0 vss cparasitic c=5f
XCWreset reset vss cparasitic c=10f
XCWpull pull vss cparasitic c=40f
XCWrun run vss cparasitic c=10f
XCWreq req vss cparasitic c=5f
XCWstep step vss cparasitic c=5f
XCWclk clk vss cparasitic c=10f
XCWoutp outp vss cparasitic c=5f
XCWoutn outn vss cparasitic c=5f
XCWtick tick vss cparasitic c=5f
XCWsamp sampled vss cparasitic c=5f
XCWcd9 code_n_9 vss cparasitic c=8f
XCWcd8 code_n_8 vss cparasitic c=8f
XCWcd7 code_n_7 vss cparasitic c=8f
XCWcd6 code_n_6 vss cparasitic c=8f
XCWcd5 code_n_5 vss cparasitic c=8f
XCWcd4 code_n_4 vss cparasitic c=8f
XCWcd3 code_n_3 vss cparasitic c=8f
XCWcd2 code_n_2 vss cparasitic c=8f
XCWcd1 code_n_1 vss cparasitic c=8f
XCWcd0 code_n_0 vss cparasitic c=8f

.ends suctrak
