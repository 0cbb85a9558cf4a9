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

* LOGIC INPUTS
* Every input of the logic but sampled is taken from a kit cell, so the analog nets see a real gate
* load. The bridge reads sampled directly, because its edge is a slow ramp by design (delay_settle),
* and a kit buffer would flip by itself inside one solver step. Its wire load stands for the gate.
xbscan scan_buffered scan vdd vss sg13g2_buf_1
xbrst rst_n_buffered rst_n vdd vss sg13g2_buf_1
xbcmpp outp_buffered outp vdd vss sg13g2_buf_1
xbcmpn outn_buffered outn vdd vss sg13g2_buf_1
xbtick tick_buffered tick vdd vss sg13g2_buf_1
xback ack_buffered ack vdd vss sg13g2_buf_1
xbth5 threshold5_buffered threshold_5 vdd vss sg13g2_buf_1
xbth4 threshold4_buffered threshold_4 vdd vss sg13g2_buf_1
xbth3 threshold3_buffered threshold_3 vdd vss sg13g2_buf_1
xbth2 threshold2_buffered threshold_2 vdd vss sg13g2_buf_1
xbth1 threshold1_buffered threshold_1 vdd vss sg13g2_buf_1
xbth0 threshold0_buffered threshold_0 vdd vss sg13g2_buf_1
aadc [rst_n_buffered scan_buffered outp_buffered outn_buffered tick_buffered sampled ack_buffered
+ threshold5_buffered threshold4_buffered threshold3_buffered threshold2_buffered threshold1_buffered threshold0_buffered]
+ [d_rst_n d_scan d_outp d_outn d_tick d_sampled d_ack d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* LOGIC
* Bit order follows the RTL vectors, most significant bit first. The model line of the co-simulated
* logic is in the bench fixture, because it names the compiled image in the build folder.
alogic [d_rst_n d_scan d_outp d_outn d_tick d_sampled d_ack d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_reset_n d_pull_n d_run_n d_req_n d_step_n d_strobe_n d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_done d_overrun d_wake] logic

* LOGIC OUTPUTS
* The control bits leave the logic active low and the code in true polarity, and a kit inverter
* takes each to its analog block, so cdac_driver takes the inverted code. The code, done, overrun
* and wake pins go to the controller straight from the logic.
adac [d_reset_n d_pull_n d_run_n d_req_n d_step_n d_strobe_n d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_done d_overrun d_wake]
+ [reset_bar pull_bar run_bar req_bar step_bar strobe_bar coarse_3 coarse_2 coarse_1 coarse_0
+ fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 done overrun wake] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xireset reset reset_bar vdd vss sg13g2_inv_1
xipull pull pull_bar vdd vss sg13g2_inv_2
xirun run run_bar vdd vss sg13g2_inv_1
xireq req req_bar vdd vss sg13g2_inv_1
xistep step step_bar vdd vss sg13g2_inv_1
xistrobe clk strobe_bar vdd vss sg13g2_inv_2
xic3 code_n_9 coarse_3 vdd vss sg13g2_inv_1
xic2 code_n_8 coarse_2 vdd vss sg13g2_inv_1
xic1 code_n_7 coarse_1 vdd vss sg13g2_inv_1
xic0 code_n_6 coarse_0 vdd vss sg13g2_inv_1
xif5 code_n_5 fine_5 vdd vss sg13g2_inv_1
xif4 code_n_4 fine_4 vdd vss sg13g2_inv_1
xif3 code_n_3 fine_3 vdd vss sg13g2_inv_1
xif2 code_n_2 fine_2 vdd vss sg13g2_inv_1
xif1 code_n_1 fine_1 vdd vss sg13g2_inv_1
xif0 code_n_0 fine_0 vdd vss sg13g2_inv_1
* WIRE LOADS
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
