.subckt delay_settle in out run vdd vss

* RUN BUFFERS
XMRN run_b run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, L 0.13 leaks least (15 pA/um at vgs 0, gmid_tt_nmos)
XMRP run_b run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 52 uA (gmid_tt_pmos, 173 uA/um) moves 8 fF of switch gates in 0.2 ns
XMRN2 run_p run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, gate high in sleep, so kept small
XMRP2 run_p run_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ feeds the capacitor well, 55 uA (gmid_tt_pmos, 92 uA/um) and 5 pA off (8 pA/um)
XMRN3 run_k run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XMRP3 run_k run_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the 14 fF kick capacitor in 0.2 ns (gmid_tt_pmos, 92 uA/um)
XCW1 run_b vss cparasitic c=2f
XCW2 run_p vss cparasitic c=2f
XCW3 run_k vss cparasitic c=1f

* BIAS
XMSW rt run_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drops 10 mV at 1 uA, L 0.25 cuts sleep leakage to 8 pA/um (gmid_tt_pmos)
XR1 rt vbn vss rhigh w=0.5u l=560u $ 1.8 Mohm, 0.52 uA at tt, 0.28 uA ss_cold, 0.97 uA ff_hot (delay bench bias current)
XMD vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 130 nA a unit, weak inversion at vgs 0.24 V and gm/ID 27 (gmid_tt_nmos, L 0.5)
XMOFF vbn run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XCK run_k vbn cap_cmim w=3u l=3u $ 14 fF kick lifts vbn at run, first request within 1 % at tt and ff_hot, 11 % long at ss_cold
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
XCW11 ds vss cparasitic c=1f

* SHARPEN
XMXN sharp sense vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XMXP sharp sense vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ L 1 bounds the crowbar of the slow sense edge to 0.44 uA at vsg 0.6 V (gmid_tt_pmos, L 1)
* Sharp must not flip inside one solver step, because ngspice 45 cannot retry a failed Newton point
* (design notes, Transient runs). 20 fF limits its fall to 0.3 V/ns, 3 to 5 ns over the corners.
XCSH sharp vss cap_cmim w=3.65u l=3.65u $ 20 fF from the delay bench: 69.7, 100.3 and 62.6 ns at tt, ss_cold and ff_hot, against 67.9, 97.4 and 61.4 ns without it
XCW12 sharp vss cparasitic c=2f

* OUTPUT
* Out rises through a starved pull-up, a straight ramp that the logic's bridge reads directly. A
* gain stage after sharp flips by itself inside one solver step, and a failed step there stopped
* the converter (design notes, Transient runs). Out falls as soon as in falls or run is low.
XMIN in_bar in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, gate low in sleep
XMIP in_bar in vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ L 0.25 leaks 8 pA/um against 26 (gmid_tt_pmos)
XMOL po run_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ starve, about 2 uA: out rises 10 to 90 % in 4.7, 5.3 and 4.3 ns at tt, ss_cold and ff_hot (delay bench)
XMOS out sharp po vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, on below vdd - |Vtp| while the NMOS below still holds out
XMON out sharp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, holds out low until sharp falls
XMOI out in_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 100 uA (gmid_tt_nmos) empties out in 0.1 ns when in falls
XMOR out run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, run low holds out low
XCW13 in_bar vss cparasitic c=1f
XCW14 po vss cparasitic c=1f

.ends
