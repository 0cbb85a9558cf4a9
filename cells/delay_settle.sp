.subckt delay_settle in out run vdd vss

* RUN BUFFERS
XMRN run_b run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, L 0.13 leaks least (15 pA/um at vgs 0, gmid_tt_nmos)
XMRP run_b run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 52 uA (gmid_tt_pmos, 173 uA/um) moves 8 fF of switch gates in 0.2 ns
XMRN2 run_p run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, gate high in sleep, so kept small
XMRP2 run_p run_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ feeds the capacitor well, 55 uA (gmid_tt_pmos, 92 uA/um) and 5 pA off (8 pA/um)
XMRN3 run_k run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XMRP3 run_k run_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the 14 fF and 4 fF kick capacitors (XCK, XCKD), 0.32 ns 10-90 % at tt (gmid_tt_pmos, 92 uA/um)
XCW1 run_b vss cparasitic c=2f
XCW2 run_p vss cparasitic c=2f
XCW3 run_k vss cparasitic c=1f

* BIAS
XMSW rt run_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drops 10 mV at 1 uA, L 0.25 cuts sleep leakage to 8 pA/um (gmid_tt_pmos)
XR1 rt vbn vss rhigh w=0.5u l=560u $ 1.8 Mohm, 0.52 uA at tt, 0.28 uA ss_cold, 0.97 uA ff_hot (delay bench bias current)
XMD vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 130 nA a unit, weak inversion at vgs 0.24 V and gm/ID 27 (gmid_tt_nmos, L 0.5)
XMOFF vbn run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XCK run_k vbn cap_cmim w=3u l=3u $ 14 fF kick lifts vbn at run, first request within 1 % at tt and ff_hot, 11 % long at ss_cold before XCKD
XCW4 rt vss cparasitic c=2f
XCW5 vbn vss cparasitic c=3f

* RAMP
* The ramp is held low in sleep, so no capacitor gate is biased then (NMOS gates leak
* 0.5 nA/um2 at 1.2 V). The PMOS capacitor inverts only below vdd - |Vtp|, which adds
* charge at ff_hot and little at ss_cold, and so offsets the spread of the bias current.
XMAE ra run_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ enable, 86 uA (gmid_tt_pmos) recharges the ramp in under 1 ns
XMAP ramp in ra vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the enable
XMAN ramp in na vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, well above the 0.13 uA that the starve device allows
XMAS na vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one unit against four in the diode, 130 nA at tt, about 68 ns before the trip feedback (delay_tt, settle row at 0.52 uA)
XMAL ramp run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XMCP run_p ramp run_p run_p sg13_lv_pmos w=1.8u l=1u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ delay bench over the corners: ratio 1.6 with it against 2.4 without it
XCW6 ramp vss cparasitic c=2f
XCW7 na vss cparasitic c=1f
XCW8 ra vss cparasitic c=1f

* DETECT
* The diode under the sense device lifts the trip point by one gate drop, which grows with
* Vth, so the ramp stops earlier at ss_cold.
XMBS pb run_b vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak load, about 1 uA (gmid_tt_pmos, 7.3 uA/um at L 4), bounds the crowbar of the slow ramp
XMBP sense ramp pb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ wide enough that the NMOS side sets the trip point at tt and ff_hot
XMBN sense ramp ds vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one settle unit
XMBD ds ds vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ first sweep of units: 1 gave a corner ratio of 2.1, 4 gave 1.87, 8 gave 1.64
XMBL sense run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XCW9 pb vss cparasitic c=1f
XCW10 sense vss cparasitic c=2f
XCKD run_k ds cap_cmim w=1.55u l=1.55u $ about 4 fF lifts ds by 0.2 V at run's rise, to where a previous request leaves it: first request within 2 % at every corner, 15 % long at ss_cold without it once the trip is regenerative
XCW11 ds vss cparasitic c=1f

* SHARPEN
XMXN sharp sense vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XMXP sharp sense vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ L 1 bounds the crowbar of the slow sense edge to 0.44 uA at vsg 0.6 V (gmid_tt_pmos, L 1)
XMYN done sharp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, gate high in sleep
XMYP done sharp vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ L 0.25 leaks 8 pA/um against 26 (gmid_tt_pmos)
XCW12 sharp vss cparasitic c=2f
XCW13 done vss cparasitic c=2f

* TRIP FEEDBACK
* On the slow ramp alone, sense and sharp crossed their gain region over 10 to 20 ns, long enough
* to stall the converter's transient. The mirror returns a quarter of the sense stage's current to
* sense, so the ramp starts the trip and the mirror finishes it. Once sharp falls the mirror is cut,
* sense is lifted to the rail and the ramp is pulled down, all through devices that in low opens.
XMDT fbk sense dcut vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one settle unit like XMBN and each unit of XMBD, so it tracks the sense stage over the corners; 7 uA at most
XMDC dcut sharp drun vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, sharp low cuts the mirror after the trip, so it draws 15 fC a request at tt
XMDR drun run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, run low opens the mirror in sleep: XMDT alone leaks 10 nA at ff_hot
XMPD fbk fbk vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ four XMPB widths: a quarter comes back (a half gave 53 ns at ff_hot, an eighth 1.1 to 1.2 ns sharp edges)
XMPB sense fbk vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, L 0.5 as XMPD so the ratio holds, 2 uA at most into sense
XMFP fbk run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, holds fbk at vdd in sleep so XMPB leaks nothing into sense
XMBK pb sharp vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 4 to 14 uA past the weak load once sharp falls; w 0.3 at L 0.13 leaked 1.4 nA at ff_hot
XMFY na done vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 25 to 46 uA through XMAN takes the ramp to ground in 0.5 ns, so XMBN is off and the crowbar ends
XCFB fbk vdd cap_cmim w=10u l=10u $ 150 fF slows the mirror, so the loop regenerates over several ns and the solver's 2 ns steps follow it
XCW17 fbk vss cparasitic c=1f
XCW18 dcut vss cparasitic c=1f
XCW19 drun vss cparasitic c=1f

* OUTPUT GATE
XMG1 gate in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ NAND3, in falls straight through to out
XMG2 gate done vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ NAND3
XMG3 gate run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ NAND3, run low holds out low
XMG4 gate in g1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of three, 0.5 um each
XMG5 g1 done g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of three
XMG6 g2 run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of three
XMON out gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 53 uA (gmid_tt_nmos) into one buf_1 input and 5 fF of wire
XMOP out gate vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 55 uA (gmid_tt_pmos), L 0.25 for sleep leakage
XCW14 gate vss cparasitic c=2f
XCW15 g1 vss cparasitic c=1f
XCW16 g2 vss cparasitic c=1f

.ends
