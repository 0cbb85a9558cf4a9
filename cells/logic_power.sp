.subckt logic_power scan busy power ready ready_b vddl vdd vss

* POWER REQUEST
XMNS power_b scan vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, L 0.13 leaks least when off (3.5 pA at tt)
XMNB power_b busy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as XMNS
XMPS pn scan vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ two in series, on in sleep, so no wider than the edge needs (gate leakage 0.1 nA/um2)
XMPB power_b busy pn vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ same as XMPS
XMQN power power_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds power low in sleep
XMQP power power_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 55 uA (gmid_tt_pmos) into about 12 fF of gates and 5 fF of wire, L 0.25 for sleep leakage
XCW1 pn vss cparasitic c=1f
XCW2 power_b vss cparasitic c=2f

* HEADER DRIVE
* The gate falls through a weak pull-down while the Miller capacitor holds it on a plateau, so
* vddl rises at the pull-down current over XCM, and the inrush is that slope times the rail.
* ready then pulls the gate to ground.
XMGU gate power vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate back at 90 % 23 to 53 ns after power falls, long after ready
XMGW gate power gw vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ two in series: about 25 uA on the plateau at tt, and 5 pA off where a single L 0.5 device leaks 36 pA
XMGW2 gw power vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as XMGW
XMGS gate ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ gate under 10 mV within 12 ns of ready, so the header is fully on before the logic starts
XCM gate vddl cap_cmim w=23.1u l=23.1u $ 0.80 pF: inrush 0.93, 0.60 and 1.19 mA at tt, ss_cold and ff_hot (logic_power bench)
XCW3 gate vss cparasitic c=10f
XCW4 gw vss cparasitic c=1f

* HEADER
* 12 fingers of 10 um. The kit's off current per um falls by up to 4x for fingers above 16 um,
* and the design does not rely on it.
XMH vddl gate vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12 m=1 ad=40.8p as=40.8p pd=240.68u ps=240.68u $ 63 ohm at every corner, 0.52 nA off at tt with vddl at 0 V (0.11 nA of it gate tunnelling), 30 nA at ff_hot
* 2.5 pC a tick drawn in 2 ns droops vddl by 53, 50 and 56 mV at tt, ss_cold and ff_hot with the
* header's 63 ohm (logic_power bench). Each unit is 7.51 pF.
XCD1 vddl vss cap_cmim w=70.7u l=70.7u $ 30.0 pF: recharge 47.9 pJ a scan at tt, 1.82 nW at 38 Hz
XCD2 vddl vss cap_cmim w=70.7u l=70.7u
XCD3 vddl vss cap_cmim w=70.7u l=70.7u
XCD4 vddl vss cap_cmim w=70.7u l=70.7u

* RAIL DETECT
* XMDP sees the header's overdrive less the header's drop, so rail_up rises only after the
* header has left the plateau and vddl has settled. The ratio puts the trip at a gate of 0.26,
* 0.17 and 0.41 V at tt, ss_cold and ff_hot, below plateaus of 0.51, 0.41 and 0.65 V. Once ready
* is up, XMDK cuts the ratioed load, which would otherwise draw its microamperes for as long as the
* rail stays on (about 120 pJ a 20 us scan), and XMDP holds rail_up alone.
XMDP rail_up gate vddl vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ header length, so both share the threshold
XMDN rail_up vddl dk vss sg13_lv_nmos w=0.15u l=4u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ load of 4.5 to 6.4 uA until ready, gate on vddl so that it costs no gate leakage in sleep
XMDK dk ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ cuts the load once ready is up, far stronger than XMDN so the trip is unchanged
XMDR rail_up power_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ holds rail_up low in sleep and drops it with power
XCR rail_up vss cap_cmim w=2.4u l=2.4u $ 9.0 fF, so the solver follows the trip (design notes, Transient runs)
XCW5 rail_up vss cparasitic c=2f
XCW7 dk vss cparasitic c=1f

* READY
XMRN1 ready_b power rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ two in series against 18 isolation gates and 30 fF of wire
XMRN2 rn rail_up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as XMRN1
XMRP1 ready_b power vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ ready falls 0.8, 1.3 and 0.5 ns after power at tt, ss_cold and ff_hot (logic_power bench)
XMRP2 ready_b rail_up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ rail_up settles 0.25 V below vdd at ff_hot, where ready_b still reads 1 mV
XMSN ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one kit nand2, one kit buf_1 and 10 fF of wire
XMSP ready ready_b vdd vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ L 0.25 for sleep leakage
XCW6 rn vss cparasitic c=1f

.ends
