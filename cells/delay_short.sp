.subckt delay_short in out run vdd vss

* RUN BUFFERS
XMRN run_b run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, L 0.13 leaks least (15 pA/um at vgs 0, gmid_tt_nmos)
XMRP run_b run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 52 uA (gmid_tt_pmos, 173 uA/um) moves 8 fF of switch gates in 0.2 ns
XMRN2 run_p run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, gate high in sleep, so kept small
XMRP2 run_p run_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ feeds both capacitor wells, 55 uA (gmid_tt_pmos, 92 uA/um) and 5 pA off
XMRN3 run_k run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XMRP3 run_k run_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the 28 fF kick capacitor in 0.4 ns (gmid_tt_pmos, 92 uA/um)
XCW1 run_b vss cparasitic c=2f
XCW2 run_p vss cparasitic c=2f
XCW3 run_k vss cparasitic c=1f

* BIAS
XMSW rt run_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drops 10 mV at 1 uA, L 0.25 cuts sleep leakage to 8 pA/um (gmid_tt_pmos)
XR1 rt vbn vss rhigh w=0.5u l=535u $ 1.7 Mohm, 0.51 uA at tt, 0.26 uA ss_cold, 0.96 uA ff_hot (delay bench bias current)
XMD vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 254 nA a unit near vgs 0.30 V, gm/ID 26 (gmid_tt_nmos, L 0.25)
XMOFF vbn run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XCK run_k vbn cap_cmim w=4.3u l=4.3u $ 28 fF kick, sweep of sides: 3.5 um leaves the first request at ss_cold 2x slow, 5 um 20 % fast
XCW4 rt vss cparasitic c=2f
XCW5 vbn vss cparasitic c=3f

* INPUT INVERTER
XMIN in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives one ramp switch pair and the output gate
XMIP in_b in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same edge as the NMOS (350 and 173 uA/um, gmid_tt_nmos and gmid_tt_pmos)
XCW6 in_b vss cparasitic c=2f

* RAMPS
* One ramp falls after each rising edge of in, the other after each falling edge. Both are
* held low in sleep, so no capacitor gate is biased then. The PMOS capacitors invert only
* below vdd - |Vtp| and so add charge at ff_hot more than at ss_cold.
XMAE ra run_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ enable shared by both ramps, 86 uA (gmid_tt_pmos) recharges a ramp in 0.3 ns
XCW7 ra vss cparasitic c=1f
XM1P ramp_rise in ra vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the enable
XM1N ramp_rise in n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch, well above the 1.5 uA of the starve devices
XM1S n1 vbn vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ six units against two in the diode, 1.5 uA at tt, about 4 ns (delay_tt, short row at 0.51 uA)
XM1L ramp_rise run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XM1C run_p ramp_rise run_p run_p sg13_lv_pmos w=0.75u l=2u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ sweep of lengths at 1.5 um2: L 0.5 gives a corner ratio of 2.7, L 2 gives 2.6
XCW8 ramp_rise vss cparasitic c=2f
XCW9 n1 vss cparasitic c=1f
XM2P ramp_fall in_b ra vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM1P
XM2N ramp_fall in_b n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as XM1N
XM2S n2 vbn vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM1S
XM2L ramp_fall run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XM2C run_p ramp_fall run_p run_p sg13_lv_pmos w=0.75u l=2u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ same as XM1C
XCW10 ramp_fall vss cparasitic c=2f
XCW11 n2 vss cparasitic c=1f

* DETECTORS
XM3S p3 run_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak load, 2 uA (gmid_tt_pmos, 14 uA/um at L 2), bounds the crowbar
XM3P sense_rise ramp_rise p3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sweep: 2 um changed the corner ratio by less than 1 %
XM3N sense_rise ramp_rise d3 vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one short unit
XM3D d3 d3 vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sweep of units: 16 gave a corner ratio of 2.9, 4 gave 2.6
XM3L sense_rise run_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XCW12 p3 vss cparasitic c=1f
XCW13 sense_rise vss cparasitic c=1f
XCSR sense_rise vss cap_cmim w=2.4u l=2.4u $ 9.0 fF, so the solver follows the detector's trip (design notes, Transient runs)
XCW14 d3 vss cparasitic c=1f
XM4S p4 run_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as XM3S
XM4P sense_fall ramp_fall p4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM3P
XM4N sense_fall ramp_fall d4 vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM3N
XM4D d4 d4 vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XM3D
* Sleep holds sense_fall high, so that out stays low when run rises with in low.
XM4H sense_fall run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XCW15 p4 vss cparasitic c=1f
XCW16 sense_fall vss cparasitic c=1f
XCSF sense_fall vss cap_cmim w=2.4u l=2.4u $ same as XCSR
XCW17 d4 vss cparasitic c=1f

* SHARPEN
XM5N rise_b sense_rise vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, keeps the sense load small
XM5P rise_b sense_rise vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 52 uA (gmid_tt_pmos)
XM6N rise rise_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, gate high in sleep
XM6P rise rise_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ L 0.25 leaks 8 pA/um against 26 (gmid_tt_pmos)
XM7N fall_b sense_fall vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width
XM7P fall_b sense_fall vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off in sleep, L 0.25 for leakage
XCW18 rise_b vss cparasitic c=2f
XCW19 rise vss cparasitic c=2f
XCW20 fall_b vss cparasitic c=2f

* OUTPUT GATE
* out = run and (rise or (in_b and fall_b)): out follows rise after a rising edge of in and
* stays high after a falling edge until fall_b drops.
XMG1 gate run g1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pull-down of run in series with the or branch
XMG2 g1 rise vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same strength as the stacked branch
XMG3 g1 in_b g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of three at most
XMG4 g2 fall_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ stack of three at most
XMG5 gate run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ run low holds out low
XMG6 gate rise g3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series, twice the single width
XMG7 g3 in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series
XMG8 g3 fall_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series
XMON out gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 53 uA (gmid_tt_nmos) into one buf_1 input and 5 fF of wire
XMOP out gate vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 55 uA (gmid_tt_pmos), L 0.25 for sleep leakage
XCW21 gate vss cparasitic c=2f
XCW22 g1 vss cparasitic c=1f
XCW23 g2 vss cparasitic c=1f
XCW24 g3 vss cparasitic c=1f

.ends
