.subckt pad_frontend pad1 pad2 reset pull vref vdd vss

* PULL PRE-DRIVER
XMpre1n pull_b pull vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives 16 um of Cz driver gate in under 0.3 ns
XMpre1p pull_b pull vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PAD 1
XMrst1 pad1 reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 460 ohm at ss_cold against the 1 kohm pad, 2 nA off at ff_hot (switch_ss_cold, switch_ff_hot)
XMdrv1p zbot1 pull_b vref vref sg13_lv_pmos w=12u l=0.13u ng=1 m=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 280 ohm at ss_cold, 9.2 pF to 0.1 % in 20 ns (switch_ss_cold)
XMdrv1n zbot1 pull_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 460 ohm at ss_cold (switch_ss_cold): Cz falls over about 1.5 ns at ff_hot, slow enough that the pad stays above -300 mV when pull falls (design notes, Pad excursion)
XCZ1a pad1 zbot1 cap_cmim w=55.33u l=55.33u $ 4.6 pF, 3061 um2 under the 5625 um2 device limit
XCZ1b pad1 zbot1 cap_cmim w=55.33u l=55.33u

* PAD 2
XMrst2 pad2 reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 460 ohm at ss_cold against the 1 kohm pad, 2 nA off at ff_hot (switch_ss_cold, switch_ff_hot)
XMdrv2p zbot2 pull_b vref vref sg13_lv_pmos w=12u l=0.13u ng=1 m=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 280 ohm at ss_cold, 9.2 pF to 0.1 % in 20 ns (switch_ss_cold)
XMdrv2n zbot2 pull_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as XMdrv1n
XCZ2a pad2 zbot2 cap_cmim w=55.33u l=55.33u $ 4.6 pF, 3061 um2 under the 5625 um2 device limit
XCZ2b pad2 zbot2 cap_cmim w=55.33u l=55.33u

* WIRE LOADS
* The pad nets carry the top-plate routing of Cz, both arrays and the comparator.
XCWp1 pad1 vss cparasitic c=80f
XCWp2 pad2 vss cparasitic c=80f
XCWpb pull_b vss cparasitic c=8f
XCWz1 zbot1 vss cparasitic c=15f
XCWz2 zbot2 vss cparasitic c=15f

.ends pad_frontend
