.subckt keep code_in_n_9 code_in_n_8 code_in_n_7 code_in_n_6 code_in_n_5 code_in_n_4 code_in_n_3
+ code_in_n_2 code_in_n_1 code_in_n_0 sum_in_n_5 sum_in_n_4 sum_in_n_3 sum_in_n_2 sum_in_n_1 sum_in_n_0
+ sign_in_n pending_in_n outcome_in_n_1 outcome_in_n_0 wake_set_n save rst_n ack rest
+ code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 sum_5 sum_4 sum_3 sum_2 sum_1
+ sum_0 sign pending outcome_1 outcome_0 wake done overrun vdd vss

* KEEP BITS
* Defined inside, so that the block's own netlist carries them. The keeper's NMOS side is switched
* off by hold and its PMOS side is weak, so neither a write nor a reset fights it.
* A long device leaks less while off but far more through its gate while on (PMOS W 0.15 at tt:
* 2.3 pA off and 0.9 pA on at L 0.13, 0.45 pA off and 9 pA on at L 1), so a device is long only
* if it is off while the bank holds.
.subckt keep_bit in_n out out_n write write_n hold reset_n vdd vss

* WRITE
XMwn out_n write in_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 49 uA at ss_cold, four times the keeper PMOS
XMwp out_n write_n in_n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, 1.3 pA with its input at vdd/2

* OUTPUT
XMon out out_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, L 0.13 leaks least
XMop out out_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on half the time, so short: 27 uA at ss_cold into 28 fF of pin and wire

* KEEPER
XMkp out_n out vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 12.5 uA at ss_cold against 49 uA of write or reset NMOS, 2.3 pA on and 1.9 pA off
XMkn out_n out stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMkh stack hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, off while writing or in reset

* RESET
XMr out_n reset_n vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ off while holding, so long (0.45 pA), and the keeper's NMOS side is off in reset

* WIRE LOADS
XCWs out_n vss cparasitic c=1f
XCWk stack vss cparasitic c=0.5f

.ends keep_bit

* The same bit with its reset to 1, for code_9 and code_4.
.subckt keep_bit_set in_n out out_n write write_n hold reset vdd vss

* WRITE
XMwn out_n write in_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as in keep_bit
XMwp out_n write_n in_n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OUTPUT
XMon out out_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMop out out_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* KEEPER
XMkp out_n out vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkn out_n out stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkh stack hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* RESET
XMr out_n reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ overdrives the keeper PMOS like the write NMOS

* WIRE LOADS
XCWs out_n vss cparasitic c=1f
XCWk stack vss cparasitic c=0.5f

.ends keep_bit_set

* CONTROL
* write opens the bits only while rst_n is high, so a reset wins over save. hold switches the
* keepers' NMOS off while save is high or rst_n is low.
XMrn rst rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMrp rst rst_n vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ off while holding, so long
XMwna write_n save write_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, 12 fF of write gates in about 1 ns
XMwnb write_stack rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMwpa write_n save vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on while holding, so short
XMwpb write_n rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMvn write write_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMvp write write_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ off while holding, 8 uA at ss_cold opens 21 write NMOS in about 2 ns
XMhpa hold_stack save vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on while holding, so short
XMhpb hold rst hold_stack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMhna hold save vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, hold falls within 1 ns of save
XMhnb hold rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* DATA BITS
xcode9 code_in_n_9 code_9 code_b_9 write write_n hold rst vdd vss keep_bit_set
xcode8 code_in_n_8 code_8 code_b_8 write write_n hold rst_n vdd vss keep_bit
xcode7 code_in_n_7 code_7 code_b_7 write write_n hold rst_n vdd vss keep_bit
xcode6 code_in_n_6 code_6 code_b_6 write write_n hold rst_n vdd vss keep_bit
xcode5 code_in_n_5 code_5 code_b_5 write write_n hold rst_n vdd vss keep_bit
xcode4 code_in_n_4 code_4 code_b_4 write write_n hold rst vdd vss keep_bit_set
xcode3 code_in_n_3 code_3 code_b_3 write write_n hold rst_n vdd vss keep_bit
xcode2 code_in_n_2 code_2 code_b_2 write write_n hold rst_n vdd vss keep_bit
xcode1 code_in_n_1 code_1 code_b_1 write write_n hold rst_n vdd vss keep_bit
xcode0 code_in_n_0 code_0 code_b_0 write write_n hold rst_n vdd vss keep_bit
xsum5 sum_in_n_5 sum_5 sum_b_5 write write_n hold rst_n vdd vss keep_bit
xsum4 sum_in_n_4 sum_4 sum_b_4 write write_n hold rst_n vdd vss keep_bit
xsum3 sum_in_n_3 sum_3 sum_b_3 write write_n hold rst_n vdd vss keep_bit
xsum2 sum_in_n_2 sum_2 sum_b_2 write write_n hold rst_n vdd vss keep_bit
xsum1 sum_in_n_1 sum_1 sum_b_1 write write_n hold rst_n vdd vss keep_bit
xsum0 sum_in_n_0 sum_0 sum_b_0 write write_n hold rst_n vdd vss keep_bit
xsign sign_in_n sign sign_b write write_n hold rst_n vdd vss keep_bit
xpending pending_in_n pending pending_b write write_n hold rst_n vdd vss keep_bit
xoutcome1 outcome_in_n_1 outcome_1 outcome_b_1 write write_n hold rst_n vdd vss keep_bit
xoutcome0 outcome_in_n_0 outcome_0 outcome_b_0 write write_n hold rst_n vdd vss keep_bit

* WAKE
* wake is a static gate with its own feedback: set through the PMOS pair while save is high and
* wake_set_n low, cleared by clear (ack or reset), which also blocks the set. The keeper's NMOS
* side opens exactly when the set path closes, and its PMOS side is weak against the clear NMOS.
XMan ack_b ack vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMap ack_b ack vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on while holding, so short
XMsna set_b write set_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMsnb set_stack ack_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMspa set_b write vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on while holding, so short
XMspb set_b ack_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcna clear ack_b clear_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMcnb clear_stack rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMcpa clear ack_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ off while holding, so long
XMcpb clear rst_n vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMws1 set_path set_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ off while holding, 4.3 uA at ss_cold sets the 25 fF pin in about 10 ns
XMws2 wake wake_set_n set_path vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, in series with the off set_b device when the input floats
XMwkp wake wake_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak against the clear NMOS, as the bits' keeper
XMwkn wake wake_b keep_path vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMwks keep_path set_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMwkw keep_path wake_set_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMwc wake clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 49 uA at ss_cold against the 12.5 uA keeper
XMbn wake_b wake vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMbp wake_b wake vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ on half the time, so short

* DONE AND OVERRUN
* ended_b is low while rest is high with outcome 1x. done and overrun then follow outcome_0.
XMen1 ended_b rest ended_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMen2 ended_stack outcome_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMep1 ended_b rest vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMep2 ended_b outcome_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMdp1 done_stack ended_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the stack of two charges the 25 fF pin in about 3 ns at ss_cold
XMdp2 done outcome_0 done_stack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMdn1 done ended_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
XMdn2 done outcome_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMop1 overrun_stack ended_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as for done
XMop2 overrun outcome_b_0 overrun_stack vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMon1 overrun ended_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMon2 overrun outcome_b_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* WIRE LOADS
* write, write_n and hold run along all 20 bits.
XCWrst rst vss cparasitic c=4f
XCWwa write_stack vss cparasitic c=0.5f
XCWwn write_n vss cparasitic c=12f
XCWw write vss cparasitic c=12f
XCWha hold_stack vss cparasitic c=0.5f
XCWh hold vss cparasitic c=12f
XCWab ack_b vss cparasitic c=1.5f
XCWsa set_stack vss cparasitic c=0.5f
XCWsb set_b vss cparasitic c=1.5f
XCWca clear_stack vss cparasitic c=0.5f
XCWcl clear vss cparasitic c=1.5f
XCWw1 set_path vss cparasitic c=0.5f
XCWw2 keep_path vss cparasitic c=0.5f
XCWwb wake_b vss cparasitic c=1f
XCWeb ended_b vss cparasitic c=1.5f
XCWea ended_stack vss cparasitic c=0.5f
XCWda done_stack vss cparasitic c=0.5f
XCWoa overrun_stack vss cparasitic c=0.5f
XCWo0 outcome_b_0 vss cparasitic c=1.5f

.ends keep
