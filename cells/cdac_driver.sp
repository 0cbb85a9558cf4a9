.subckt cdac_driver code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2 code_n_1 code_n_0 pull c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 vref vdd vss

* PLATE DRIVER
* Defined inside, so that the block's own netlist carries it.
.subckt plate_driver bit_bar pull plate1 plate2 vref vdd vss wp=0.3u wn=0.15u rslow=126u

* The code bit arrives inverted from its kit cell. Side 1 is pull AND bit and side 2 pull AND NOT
* bit. The gates run on vdd and the output inverter on vref, so a high gate input holds its PMOS off
* with vdd - vref to spare.

* Pull's own pull-up in each gate reaches the gate through a poly resistor, so that the plates fall
* over several nanoseconds when pull falls at the end of a conversion and the floating pads stay
* above -300 mV (design notes, Pad excursion). A bit that falls during tracking still drops its plate
* at full speed. The pull-up is on between scans, so it is minimum: a long device there leaked
* 34 pA through its gate, 0.7 nA over the twenty.

* BIT INVERTER
XMin bit bit_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one NAND input and its wire
XMip bit bit_bar vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* SIDE 1
XMs1na gate1 pull mid1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stack of two, twice the inverter width
XMs1nb mid1 bit vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs1pa slow1 pull vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, on between scans
XRs1 gate1 slow1 vss rhigh w=0.5u l={rslow} $ sets the plate's fall when pull falls
XMs1pb gate1 bit vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMo1p plate1 gate1 vref vref sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMo1n plate1 gate1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}

* SIDE 2
XMs2na gate2 pull mid2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs2nb mid2 bit_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMs2pa slow2 pull vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as XMs1pa
XRs2 gate2 slow2 vss rhigh w=0.5u l={rslow} $ same as XRs1
XMs2pb gate2 bit_bar vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMo2p plate2 gate2 vref vref sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMo2n plate2 gate2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}

* WIRE LOADS
XCWbit bit vss cparasitic c=1.5f
XCWg1 gate1 vss cparasitic c=1.5f
XCWm1 mid1 vss cparasitic c=0.5f
XCWg2 gate2 vss cparasitic c=1.5f
XCWm2 mid2 vss cparasitic c=0.5f
XCWs1 slow1 vss cparasitic c=0.5f
XCWs2 slow2 vss cparasitic c=0.5f

.ends plate_driver

* ONE DRIVER A BIT
* wp sets the plate's rise at ss_cold against the 20 ns settling budget, from 3.37 kohm um for the
* PMOS on the vref rail (switch_ss_cold, pmos_vref at L 0.13). wn lets the plate fall within the same time.
* Loads are the drawn units as extracted (10.68 fF a fine unit at tt).
xcoarse3 code_n_9 pull c1_3 c2_3 vref vdd vss plate_driver wp=5u wn=1.5u   $ 2.73 pF, 0.67 kohm, tau 1.84 ns
xcoarse2 code_n_8 pull c1_2 c2_2 vref vdd vss plate_driver wp=2.5u wn=0.8u $ 1.37 pF, 1.35 kohm, tau 1.85 ns
xcoarse1 code_n_7 pull c1_1 c2_1 vref vdd vss plate_driver wp=1.3u wn=0.4u $ 684 fF, 2.6 kohm, tau 1.78 ns
xcoarse0 code_n_6 pull c1_0 c2_0 vref vdd vss plate_driver wp=0.65u wn=0.2u $ 342 fF, 5.2 kohm, tau 1.78 ns
xfine5 code_n_5 pull f1_5 f2_5 vref vdd vss plate_driver wp=0.65u wn=0.2u   $ 342 fF, 5.2 kohm, tau 1.78 ns
xfine4 code_n_4 pull f1_4 f2_4 vref vdd vss plate_driver wp=0.35u wn=0.15u  $ 171 fF, 9.6 kohm, tau 1.64 ns
xfine3 code_n_3 pull f1_3 f2_3 vref vdd vss plate_driver wp=0.3u wn=0.15u   $ 85 fF, 11.2 kohm, tau 0.96 ns, NMOS at minimum width
xfine2 code_n_2 pull f1_2 f2_2 vref vdd vss plate_driver wp=0.3u wn=0.15u   $ 43 fF, tau 0.48 ns, same devices as bit 3
xfine1 code_n_1 pull f1_1 f2_1 vref vdd vss plate_driver wp=0.3u wn=0.15u   $ 21 fF, tau 0.24 ns, same devices as bit 3
xfine0 code_n_0 pull f1_0 f2_0 vref vdd vss plate_driver wp=0.3u wn=0.15u   $ 11 fF, tau 0.12 ns, same devices as bit 3

.ends cdac_driver
