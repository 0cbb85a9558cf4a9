.subckt cdac_driver code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 pull c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 vref vdd vss

* Each plate is pull AND bit on side 1 and pull AND NOT bit on side 2. The gates run on vdd and
* the last inverter on vref, so a high gate input holds its PMOS off with vdd - vref to spare.

* COARSE BIT 3, 2.64 pF
XMc3i_n c3_b code_9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMc3i_p c3_b code_9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc3s1na c3g1 pull c3m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc3s1nb c3m1 code_9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc3s1pa c3g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc3s1pb c3g1 code_9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc3o1p c1_3 c3g1 vref vref sg13_lv_pmos w=5u l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 0.7 kohm at ss_cold, tau 1.80 ns (switch table)
XMc3o1n c1_3 c3g1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fall within the same 20 ns
XMc3s2na c3g2 pull c3m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc3s2nb c3m2 c3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc3s2pa c3g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc3s2pb c3g2 c3_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc3o2p c2_3 c3g2 vref vref sg13_lv_pmos w=5u l=0.13u ng=1 m=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMc3o2n c2_3 c3g2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* COARSE BIT 2, 1.32 pF
XMc2i_n c2_b code_8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMc2i_p c2_b code_8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc2s1na c2g1 pull c2m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc2s1nb c2m1 code_8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc2s1pa c2g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc2s1pb c2g1 code_8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc2o1p c1_2 c2g1 vref vref sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 1.4 kohm at ss_cold, tau 1.80 ns (switch table)
XMc2o1n c1_2 c2g1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ fall within the same 20 ns
XMc2s2na c2g2 pull c2m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc2s2nb c2m2 c2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc2s2pa c2g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc2s2pb c2g2 c2_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc2o2p c2_2 c2g2 vref vref sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMc2o2n c2_2 c2g2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* COARSE BIT 1, 661 fF
XMc1i_n c1_b code_7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMc1i_p c1_b code_7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc1s1na c1g1 pull c1m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc1s1nb c1m1 code_7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc1s1pa c1g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc1s1pb c1g1 code_7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc1o1p c1_1 c1g1 vref vref sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u $ 2.6 kohm at ss_cold, tau 1.73 ns (switch table)
XMc1o1n c1_1 c1g1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ fall within the same 20 ns
XMc1s2na c1g2 pull c1m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc1s2nb c1m2 c1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc1s2pa c1g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc1s2pb c1g2 c1_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc1o2p c2_1 c1g2 vref vref sg13_lv_pmos w=1.3u l=0.13u ng=1 m=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
XMc1o2n c2_1 c1g2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* COARSE BIT 0, 330 fF
XMc0i_n c0_b code_6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMc0i_p c0_b code_6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc0s1na c0g1 pull c0m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc0s1nb c0m1 code_6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc0s1pa c0g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc0s1pb c0g1 code_6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc0o1p c1_0 c0g1 vref vref sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u $ 5.2 kohm at ss_cold, tau 1.73 ns (switch table)
XMc0o1n c1_0 c0g1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ fall within the same 20 ns
XMc0s2na c0g2 pull c0m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc0s2nb c0m2 c0_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMc0s2pa c0g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc0s2pb c0g2 c0_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMc0o2p c2_0 c0g2 vref vref sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
XMc0o2n c2_0 c0g2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* FINE BIT 5, 330 fF
XMf5i_n f5_b code_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf5i_p f5_b code_5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf5s1na f5g1 pull f5m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf5s1nb f5m1 code_5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf5s1pa f5g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf5s1pb f5g1 code_5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf5o1p f1_5 f5g1 vref vref sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u $ 5.2 kohm at ss_cold, tau 1.73 ns (switch table)
XMf5o1n f1_5 f5g1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ fall within the same 20 ns
XMf5s2na f5g2 pull f5m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf5s2nb f5m2 f5_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf5s2pa f5g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf5s2pb f5g2 f5_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf5o2p f2_5 f5g2 vref vref sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u
XMf5o2n f2_5 f5g2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* FINE BIT 4, 165 fF
XMf4i_n f4_b code_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf4i_p f4_b code_4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf4s1na f4g1 pull f4m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf4s1nb f4m1 code_4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf4s1pa f4g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf4s1pb f4g1 code_4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf4o1p f1_4 f4g1 vref vref sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u $ 9.7 kohm at ss_cold, tau 1.60 ns (switch table)
XMf4o1n f1_4 f4g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fall within the same 20 ns
XMf4s2na f4g2 pull f4m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf4s2nb f4m2 f4_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf4s2pa f4g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf4s2pb f4g2 f4_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf4o2p f2_4 f4g2 vref vref sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u
XMf4o2n f2_4 f4g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* FINE BIT 3, 83 fF
XMf3i_n f3_b code_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf3i_p f3_b code_3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf3s1na f3g1 pull f3m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf3s1nb f3m1 code_3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf3s1pa f3g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf3s1pb f3g1 code_3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf3o1p f1_3 f3g1 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 11.3 kohm at ss_cold, tau 0.94 ns (switch table)
XMf3o1n f1_3 f3g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fall within the same 20 ns
XMf3s2na f3g2 pull f3m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf3s2nb f3m2 f3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf3s2pa f3g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf3s2pb f3g2 f3_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf3o2p f2_3 f3g2 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf3o2n f2_3 f3g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* FINE BIT 2, 41 fF
XMf2i_n f2_b code_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf2i_p f2_b code_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf2s1na f2g1 pull f2m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf2s1nb f2m1 code_2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf2s1pa f2g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf2s1pb f2g1 code_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf2o1p f1_2 f2g1 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 11.3 kohm at ss_cold, tau 0.47 ns (switch table)
XMf2o1n f1_2 f2g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fall within the same 20 ns
XMf2s2na f2g2 pull f2m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf2s2nb f2m2 f2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf2s2pa f2g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf2s2pb f2g2 f2_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf2o2p f2_2 f2g2 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf2o2n f2_2 f2g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* FINE BIT 1, 21 fF
XMf1i_n f1_b code_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf1i_p f1_b code_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf1s1na f1g1 pull f1m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf1s1nb f1m1 code_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf1s1pa f1g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf1s1pb f1g1 code_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf1o1p f1_1 f1g1 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 11.3 kohm at ss_cold, tau 0.23 ns (switch table)
XMf1o1n f1_1 f1g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fall within the same 20 ns
XMf1s2na f1g2 pull f1m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf1s2nb f1m2 f1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf1s2pa f1g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf1s2pb f1g2 f1_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf1o2p f2_1 f1g2 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf1o2n f2_1 f1g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* FINE BIT 0, 10 fF
XMf0i_n f0_b code_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf0i_p f0_b code_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf0s1na f0g1 pull f0m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf0s1nb f0m1 code_0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf0s1pa f0g1 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf0s1pb f0g1 code_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf0o1p f1_0 f0g1 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 11.3 kohm at ss_cold, tau 0.12 ns (switch table)
XMf0o1n f1_0 f0g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ fall within the same 20 ns
XMf0s2na f0g2 pull f0m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf0s2nb f0m2 f0_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMf0s2pa f0g2 pull vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf0s2pb f0g2 f0_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMf0o2p f2_0 f0g2 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf0o2n f2_0 f0g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* WIRE LOADS
XCWc3b c3_b vss cparasitic c=1.5f
XCWc3g1 c3g1 vss cparasitic c=1.5f
XCWc3m1 c3m1 vss cparasitic c=0.5f
XCWc3g2 c3g2 vss cparasitic c=1.5f
XCWc3m2 c3m2 vss cparasitic c=0.5f
XCWc2b c2_b vss cparasitic c=1.5f
XCWc2g1 c2g1 vss cparasitic c=1.5f
XCWc2m1 c2m1 vss cparasitic c=0.5f
XCWc2g2 c2g2 vss cparasitic c=1.5f
XCWc2m2 c2m2 vss cparasitic c=0.5f
XCWc1b c1_b vss cparasitic c=1.5f
XCWc1g1 c1g1 vss cparasitic c=1.5f
XCWc1m1 c1m1 vss cparasitic c=0.5f
XCWc1g2 c1g2 vss cparasitic c=1.5f
XCWc1m2 c1m2 vss cparasitic c=0.5f
XCWc0b c0_b vss cparasitic c=1.5f
XCWc0g1 c0g1 vss cparasitic c=1.5f
XCWc0m1 c0m1 vss cparasitic c=0.5f
XCWc0g2 c0g2 vss cparasitic c=1.5f
XCWc0m2 c0m2 vss cparasitic c=0.5f
XCWf5b f5_b vss cparasitic c=1.5f
XCWf5g1 f5g1 vss cparasitic c=1.5f
XCWf5m1 f5m1 vss cparasitic c=0.5f
XCWf5g2 f5g2 vss cparasitic c=1.5f
XCWf5m2 f5m2 vss cparasitic c=0.5f
XCWf4b f4_b vss cparasitic c=1.5f
XCWf4g1 f4g1 vss cparasitic c=1.5f
XCWf4m1 f4m1 vss cparasitic c=0.5f
XCWf4g2 f4g2 vss cparasitic c=1.5f
XCWf4m2 f4m2 vss cparasitic c=0.5f
XCWf3b f3_b vss cparasitic c=1.5f
XCWf3g1 f3g1 vss cparasitic c=1.5f
XCWf3m1 f3m1 vss cparasitic c=0.5f
XCWf3g2 f3g2 vss cparasitic c=1.5f
XCWf3m2 f3m2 vss cparasitic c=0.5f
XCWf2b f2_b vss cparasitic c=1.5f
XCWf2g1 f2g1 vss cparasitic c=1.5f
XCWf2m1 f2m1 vss cparasitic c=0.5f
XCWf2g2 f2g2 vss cparasitic c=1.5f
XCWf2m2 f2m2 vss cparasitic c=0.5f
XCWf1b f1_b vss cparasitic c=1.5f
XCWf1g1 f1g1 vss cparasitic c=1.5f
XCWf1m1 f1m1 vss cparasitic c=0.5f
XCWf1g2 f1g2 vss cparasitic c=1.5f
XCWf1m2 f1m2 vss cparasitic c=0.5f
XCWf0b f0_b vss cparasitic c=1.5f
XCWf0g1 f0g1 vss cparasitic c=1.5f
XCWf0m1 f0m1 vss cparasitic c=0.5f
XCWf0g2 f0g2 vss cparasitic c=1.5f
XCWf0m2 f0m2 vss cparasitic c=0.5f

.ends cdac_driver
