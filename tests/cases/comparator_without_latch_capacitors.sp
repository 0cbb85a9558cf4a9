* The comparator as it stood before its latch capacitors: cells/comparator.sp of commit 455a21c,
* kept unchanged here as the input of the reduced case of the ngspice 45 retry defect
* (comparator_metastable.sp). It is a test input, not part of the product.

.subckt comparator inp inn clk outp outn vdd vss

* CLOCK INVERTER
XMckp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clkb falls in 0.15 ns into about 20 fF of tail and reset gates
XMckn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ off while idle, L 0.13u leaks least (26 pA/um at tt against 240 pA/um at 0.5u, leakage_tt)

* PREAMPLIFIER
* The tail switch is weak on purpose. It sets the current at tt and ff, which keeps the pair near
* weak inversion for noise, and it stays in triode at the slow corner's high common mode.
XMtail tail clkb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 37 uA limit at tt and 0.49 V, so the pair sits at 0.57 uA/um and gm/ID 21 (gmid_tt_pmos), 20 mV drop at ss_cold and 0.65 V (op_comparator_ss_cold)
XMinp dip inp tail tail sg13_lv_pmos w=32u l=0.25u ng=8 m=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u $ 4 um fingers, wider ones lose current at ss_cold (width_ss_cold), 89 nA/um at Vsg 0.43 V (gmid_ss_cold_pmos) gives 1.5 uA at 0.65 V after the tail drop, Vt sigma 0.78 mV
XMinn din inn tail tail sg13_lv_pmos w=32u l=0.25u ng=8 m=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XMrstp dip clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ empties 37 fF well within the reset phase, L 0.13u for the lowest off current
XMrstn din clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCintp dip vss cap_cmim w=3u l=3u $ 13.5 fF on 24 fF of junctions, 0.18 mV noise at tt and 16 ns decision at ss_cold and 0.65 V
XCintn din vss cap_cmim w=3u l=3u

* LATCH
* The integrating node of the lower input rises faster and pulls the opposite latch side down,
* so latp falls and outp rises when inp is higher.
XMresp latp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ restores the latch within 1 ns of clk falling
XMresn latn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMlpp latp latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum length for regeneration, mismatch divided by the preamplifier gain
XMlpn latn latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlnp latp latn xp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlnn latn latp xn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdp xp din vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ L 0.13u for idle leakage (leakage_tt), Vt sigma 7.6 mV divided by the preamplifier gain (offset sigma 1.5 mV)
XMdn xn dip vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT INVERTERS
XMop outp latp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one sg13g2_buf_1 input each
XMon outp latp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnp outn latn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnn outn latn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WIRE LOADS
XCWclkb clkb vss cparasitic c=3f
XCWtail tail vss cparasitic c=3f
XCWdip dip vss cparasitic c=3f
XCWdin din vss cparasitic c=3f
XCWlatp latp vss cparasitic c=2f
XCWlatn latn vss cparasitic c=2f
XCWxp xp vss cparasitic c=1f
XCWxn xn vss cparasitic c=1f

.ends comparator
