Design notes
============

Each note is a failure met while building the converter, with its cause and the fix that stands in
the design now.

Logic and co-simulation
-----------------------

Reset never reached the logic at time zero
   Cause: Icarus starts every input at X, and an input that is already low at time zero gives no
   negedge, so the asynchronous reset never fired and every register stayed unknown.
   Fix: the benches hold ``rst_n`` high for 100 ns and then pulse it low for 200 ns.

The co-simulated logic saw no ports
   Cause: with the wrapper's vectors declared as ``logic``, d_cosim found no input and no output
   bit in the compiled image ("mismatched XSPICE/co-simulator input counts: 6/0").
   Fix: the wrapper declares its two vectors as ``wire``.

The wrapper's output vector was two bits short
   Cause: the vector was counted as 15 bits for 17 signals, so ``reset`` and ``pull`` fell off
   its top end. The tracker testbench found it before any transistor run.
   Fix: the vector is sized from its signal list, and the testbench checks the idle outputs after
   reset and compares the code pins with the code that drives the CDAC.

The logic ran in the first analysis only
   Cause: d_cosim starts its Icarus image once a process. A small-signal analysis of the
   capacitance meters ahead of the transient took the image, and the transient then ran with a
   logic block of no ports. Moved after the transient, the analysis still loaded the logic a second
   time and printed "mismatched XSPICE/co-simulator input counts", which voids the run.
   Fix: the meters measure charge in the transient itself. Each meter source ramps by 50 mV in
   50 ns from 200 ns on, and the charge over 100 ns, less that of the 100 ns before, gives the
   capacitance. With a 10 ns step the integral of the sampled current came out 0.7 % to 1.5 % low
   against the small-signal values; with the 50 ns ramp it is within 0.4 %.

The meters read nothing
   Cause: the measures of the meter currents came after ``linearize``, which leaves a new current
   plot that holds only the linearized waveforms, so every meter measure failed with "no such
   vector".
   Fix: the meters are measured right after the transient, before ``linearize``.

The logic's leakage filled its budget before wake
   Cause: at 38 Hz the logic is idle for all but a few microseconds of each scan, so its power is
   the Liberty leakage of its cells. Tracker and counter of commit 16abdf9 synthesised to 161
   cells with 22 registers, 26.7 nW at typical, which was already the whole budget of the routed
   logic before wake, the clock tree and any cell that the flow adds. About half of it was gates
   that held registers, decoded the state and compared codes.
   What was tried, each measured with ``make leakage`` (yosys onto the kit's cells, the sum of the
   typical Liberty's cell_leakage_power):

   - A rewrite with wake (35.15 nW, 200 cells, 28 registers). The counter moves by plain counting
     with bit 5 of the fine code flipped on a coarse toggle, which is exactly the reload to 31 or 32,
     and saturation comes from the same direction chain as the carries. Wake held its sum in a
     6-bit magnitude and compared it with the threshold.
   - done and overrun decoded from the state and a 2-bit outcome, which also tells wake whether
     the conversion is the first after reset, and the wake sum counted down from the threshold so
     that the comparator became a zero test (33.34 nW, 189 cells, 27 registers). This is the logic
     as built.
   - A latch clock gate on the wake registers, to drop their hold logic (34.11 nW, 195 cells), and
     the comparator's valid as an OR instead of an XOR (no change). Neither was kept.

   The 19 nW that the 25 nW stretch needs is not reached. The registers alone are 13.8 nW
   (27 at 0.51 nW), and the ten-bit up/down counter costs about 7 nW of gates, because every bit
   needs its direction, its carry and its toggle. The routed figure comes with the flow.

A reset during a conversion would have grounded the pads under the pulled plates
   Cause: the tracker reset into its idle state, in which the reset switches are closed, so
   rst_n falling with the plates pulled closed the switches as pull fell, the case of the pads
   driven about 0.6 V below ground.
   Fix: reset lands in DRAIN. pull and req fall at once, the comparator resets, and the settling
   delay then times the pads' return before the switches close, as at the end of every conversion.
   The handshake's step is held low during reset, so the short chain does not ring while reset
   holds the state. The pads float for the length of the reset pulse and the settling delay after
   it. The logic bench resets the logic in the middle of a conversion and checks the order.

done rose after a reset that ended no conversion
   Cause: in the first cut of the lean tracker a flag set in WAIT marked that a conversion had
   ended, and the path out of reset also passes WAIT, so done rose about 80 ns after reset. The
   tracker testbench found it.
   Fix: a 2-bit outcome (no conversion yet, the first running, finished, aborted) that changes
   only outside ARMED and ENDED, so done and overrun follow the state alone and never glitch.

The end of a conversion could pulse the pad reset switches
   Cause: the tracker's states were coded so that every change into or out of ARMED and ENDED
   flipped one bit, but SETTLE (111) to DRAIN (000) flips three and OPEN (110) to DRAIN two. With
   the registers switching in some order, the state can read ARMED or ENDED for a moment, so
   reset (and with it done) can pulse while the plates are still pulled, which grounds the pads
   under the plates. The zero-delay simulation of the routed netlist for the power bench showed
   both outputs changing twice in one tick.
   Fix: new codes, chosen by trying every assignment of the seven states: reset (ARMED, ENDED),
   pull (SETTLE, RELEASE) and req (SETTLE, WAIT) change at most once on every transition, in any
   order of the bits. 48 assignments qualify, and the one kept synthesised smallest
   (``make leakage``: 33.21 nW and 188 cells, against 33.34 nW and 189 before). The logic bench
   passed all 2014 checks with it. The flow's own synthesis gave 261 cells against 251 with the
   old codes, and 37.48 against 37.17 nW of routed leakage (power bench, tt).
Power domains
-------------

The logic's registers were never reset in co-simulation
   Cause: ready is the logic's only asynchronous reset, and it is already low when the first
   scan powers the rail up, so the edge-triggered reset of the RTL saw no falling edge and every
   register stayed unknown. On silicon a powered flip-flop's reset acts on its level.
   Fix: gated_logic hands the logic ready as unknown while the rail is off, so its fall to low at
   each power-up is an edge, as the rail coming up under a held reset is.

The model's power went unknown at every power-down
   Cause: the first cut of gated_logic floated its outputs as soon as power fell, while ready was
   still high for up to 2 ns, so busy read unknown through its isolation and so did power.
   Fix: the logic loses its state and floats its outputs when ready falls after the header has
   turned off; a rail holds its state for far longer than the 2 ns. From the next power-up the
   logic, held in reset, drives its rest values, so the isolation passes the same levels when
   ready rises and no pin glitches.

Three logic inputs read high impedance in co-simulation
   Cause: ngspice's Icarus bridge passes a port as one 32-bit word, and the input vector had 35
   bits, so power, rst_n and ready never reached the logic and its outputs stayed unknown. Every
   isolation gate then sat at the middle level, and the track bench at tt had run 1.7 us in 11
   minutes with crowbar current through every gate.
   Fix: the inputs come in two vectors, 15 control bits and 20 kept bits.

A floating logic output read low in the bridge
   Cause: the bridge turns an Icarus z into a low level, not into the dac bridge's middle level,
   which it gives only for x (a three-line deck with d_cosim and dac_bridge).
   Fix: gated_logic drives x on every output while the rail is off.

The rail detector stopped the track bench at the first power-up
   Symptom: ``signoff sim signoff/suctrak.toml track --corner tt`` stopped at 1.053 us with
   "Timestep too small ... cause unrecorded", 53 ns after the first scan edge. A copy of the run
   folder with every node saved showed logic_power's rail_up climbing through 0.27 to 0.41 V at
   about 25 mV/ns in steps of 5 ns, into the gate that makes ready.
   Fix: a fourth pacing node holds the step under about 0.2 ns while power is high and ready
   still low, in the converter benches and in the power deck, which stopped the same way at its
   second scan. The trip is paced, not removed (signoff/pending, delay_short_trigger).

The rail detector drew microamperes for the whole scan
   Cause: the first cut's detector is a ratioed pair, its load (W 0.15, L 4) gated by vddl, so
   once the rail was up it drew 4.5 to 6.4 uA for as long as scan held the header on: about
   120 pJ a 20 us scan, six times the conversion's own energy.
   Fix: an NMOS that ready_b gates cuts the load once ready is up, and the detector's PMOS holds
   rail_up alone. The block's own current while on fell to 8 nA beside the logic's stand-in
   leakage (logic_power bench at tt, on_na).

The header and the rail capacitor could not meet their three budgets together
   Case: 35 pF and a 64 um header (0.33 nA off) drooped 61, 59 and 63 mV under 2.5 pC ticks
   10 ns apart at tt, ss_cold and ff_hot, over the 60 mV that the flow's derate allows. The MIM
   is 10 % smaller at ff_hot and the bench's 10 ohm supply adds to the header's resistance.
   Fix: 30 pF and a 120 um header at L 0.5 (63 ohm), which droop 53.3, 50.1 and 56.2 mV and
   recharge for 1.75 nW at 38 Hz, with the header leaking 0.52 nA at tt, over its 0.4 nW.
   The routed logic's activity gives 37.3 pJ over 12 ticks a scan (3.1 pJ, 2.6 pC a tick at
   1.2 V), 4 % over the 2.5 pC designed for (power bench, logic_switching_pj).

Other slips met while building logic_power and keep
   - A size written ``w={wdp}u`` became 0.5 m: numparam expands the braces to ``5.0e-01 u``. The
     cells use literal sizes only.
   - The detector's load NMOS first had its gate on vdd, so it stayed on in sleep (0.2 nA of
     gate leakage); it is gated by vddl, with a minimum NMOS on power_b holding rail_up low.
   - ready rose with vddl at 88 % at tt, because the detector tripped while the header was
     still on its plateau; the detector's ratio was set from a DC sweep so that it trips only
     with the header's gate at 0.26, 0.17 and 0.41 V, below the plateaus of 0.51, 0.41 and
     0.65 V (tt, ss_cold, ff_hot). vddl is at least 99.76 % of vdd when ready rises.
   - keep's write and wake inverters had the same device name, which ngspice refuses.
   - ngspice's ``meas ... when ... td=`` returned a crossing before its td, and ``$&`` keeps six
     digits, so a check 50 ns into a save after 26 ms landed after save had fallen: a planted
     write that ignored rst_n read 0 reset errors. The keep bench keeps its times as vectors.
   - keep's outputs feed the gated cells that restore them, whose gate leakage is drawn from keep
     between scans too: 0.285 nW of the 0.603 nW that keep's supply gave at tt in the keep bench.
     The top netlist carries one kit inverter on vddl for each kept value, so the power bench
     counts it.

The logic's leakage at its own temperature came out noisy
   Cause: the first cut of scripts/cell_leakage.py averaged each cell's supply current over
   40 ns of a transient, and the capacitor currents of the default trapezoidal integration rang
   by microamperes from point to point (a buffer read 1.37 uA against 180 pA at its operating
   point). An operating point alone leaves a flip-flop with its clock high at its balance,
   drawing 36 uA.
   Fix: each cell starts from its reset, takes its input vector after 10 ns, and is read at the
   last point of a 2 us transient under Gear integration. As in the Liberty, a cell's power holds
   the gate leakage of its high inputs; with it, nand2_1 reads 79.8 pW at 25 C against the
   Liberty's 81.2 pW, and a tiehi 58.0 against 58.1 pW.

The isolation leaks more than planned
   The sleep bench at tt (``signoff sim signoff/suctrak.toml sleep --corner tt`` on the tree of
   commit 65f7baf) gave 1.40 nA for the 18 isolation gates against the 0.7 nW planned, about
   80 pA a kit NOR2 resting low and as much for a NAND2 resting high, whose PMOS gate leakage
   takes the place of the NOR's off PMOS. Gating the code with NANDs on ready, which may rest
   high, left the gates' own current nearly unchanged but took 0.2 nA of gate leakage off
   ready_b's driver in logic_power.


The power bench stopped at the first scan's fall
   Symptom: ``signoff sim signoff/suctrak.toml power --corner ss_cold`` on commit f1d1232 stopped
   with "Timestep too small; time = 2.1e-05, timestep = 2.5e-21: trouble with node
   vmeter_rail_supply#branch", at the fall of the first scan, 20 us after its rise. tt and ff_hot
   ran through.
   What was run, each a copy of the run folder to 23 us with ngspice alone: the rail pacing as
   committed, the earlier form (power high and ready low), and the committed form gated by power
   too all stopped at 21.0 us, the last naming vmeter_header_rail#branch; so did a 10 ns fall of
   scan, either rail meter taken out alone, and 10 Gohm holding the empty meter rail at 0 V, each
   naming another meter's source. With both rail meters and their pacing taken out, the copy ran
   through 23 us. With KLU and the 1e15 ohm shunt (Transient runs, CI took two hours) the copy
   ran through, and ``signoff sim signoff/suctrak.toml power --corner ss_cold`` on commit 985c3c1
   read 4.02 nW; but the same command at ff_hot then stopped at 21 us, naming
   vmeter_header_rail#branch.
   Cause: the corner of the piecewise-linear scan source where its fall begins. A copy of the
   ff_hot run folder with every node saved from 20.95 us: every node at rest, the last accepted
   point exactly at 21.000 us, the corner, and the first step after it failed, as the retry
   defect of ngspice 45 does (Transient runs). Which corner fails moves with the solver, as such
   stops move with any small change.
   Fix: both scan sources of the power bench (the converter's and the rail meter's) are smooth
   tanh steps of about 1 ns with no corner, as the sensor windows of the converter benches have
   been since their own stop. The copy at ff_hot then ran through 21.1 us. ``signoff sim
   signoff/suctrak.toml power`` with the smooth scan: 8.8732 nW at tt against 8.8735 nW with the
   corners, 295.22 nW at ff_hot and 4.0199 nW at ss_cold, on the working tree after commit
   2794740 with this change alone.

Transient runs
--------------

Timestep too small a few comparisons into a run
   Symptom: with second-order Gear integration at reltol 1e-4 and xtrtol 7 every converter bench
   stopped with "Timestep too small ... cause unrecorded" a few comparisons into a later
   conversion, and the stop moved with any small change of the circuit or the options.
   Cause: a defect of ngspice 45. After a time point's Newton iteration fails, ngspice retries
   from the last divergent iterate, and the PSP transistors loaded through OSDI start every retry
   from that vector, so one failed attempt poisons every retry until the step reaches its floor.
   "cause unrecorded" is a NaN in the convergence check, not truncation error. The first failure
   comes from an ordinary event that the solver takes in one long step: the delay_settle detector
   tripping on its slow ramp after the step has grown to about 10 ns, the comparator regenerating
   from nearly zero difference when it fired between two grounded pads, and the first step after a
   source corner. ngspice raises any itl4 below 100 to 100, so fewer iterations a point change
   nothing.
   Reduced case: tests/cases/comparator_metastable.sp clocks the comparator alone 200 times with
   both inputs at 3.10 mV. With xtrtol 7 and a 100 ns step ceiling it stops at 15.35 us, on its
   154th clock. xtrtol 2 alone stops at the same point. With the options below and a 2 ns ceiling it
   runs through all 200 clocks. The unit tests run both cases. The case keeps the comparator of
   its time, before the latch capacitors (below), because the comparator of this revision runs
   through it even with xtrtol 7; the unit tests run that too.
   Measured effect of abstol: the power bench at tt with the default abstol stopped at its last
   point, 74.0 us (on the Cz meter's rail source), and the sleep current up to there was 3.734 nA
   from vdd and 0.518 nA from vref, equal to four digits with abstol 1e-10, so abstol stays.
   Cost: the 2 ns ceiling holds an idle stretch to 500 points a microsecond, and a comparison takes
   about 700 points, most of them around the logic's handshake. A hand run of the step bench at
   tt, from equal pads to +3 pF before the step was centred, took 102,000 time points and 15
   minutes of CPU, 91 % of it in device evaluation.
   Fix: every run uses ``method=gear reltol=1e-4 xtrtol=2 abstol=1e-10``, and every converter deck
   caps the step at 2 ns. The design removes the events that failed first, so that a pass does not
   depend on where the steps happen to fall. The comparator is clocked only while the plates are
   pulled, by the logic's strobe, and no stage with gain follows delay_settle's slow trip (below).
   reltol stays at 1e-4.

A regenerative delay_settle stopped the converter
   Symptom: with a current mirror that returned a quarter of the sense stage's current to the
   sense node, and devices that lifted sense and pulled the ramp down once sharp fell, the track
   bench stopped at 1.357 us at ff_hot and the step bench at 3.131 us at ss_cold, each while the
   detector tripped and the solver was taking 2 ns steps. With 150 fF on the mirror's gate both
   runs passed those points, the track bench ran through at ss_cold, but it stopped at 93.15 us
   at ff_hot and at 164.69 us at tt. At the ff_hot stop the steps had already shrunk to 0.3 ns,
   with sharp falling and the lift device turning on.
   Cause: a positive-feedback loop that starts by itself, not on a source edge, meets the solver
   at whatever step it has grown to. Once the loop's transconductance exceeds C/h of the few fF
   it ties, the Newton matrix is near singular, the point fails, and ngspice 45 does not recover
   (above). The comparator's latch is safe, since its clock edge cuts the step, while its
   regeneration is slower than a step (but see below).
   Fix: delay_settle has no loop. It is the original ramp and detector, with 20 fF on sharp so
   that sharp falls at 0.3 V/ns, over 3 to 5 ns. Its output stage changed later (next note).

A gain stage after the settling trip stopped the converter
   Symptom: in the CI run of commit 689ed23 every converter bench ran to its end at every
   corner, but the step bench of the ungated_plates fault stopped at 24.94 us at ss_cold, while
   delay_settle tripped. sharp was falling through mid-rail at 160 mV/ns, done had just started
   to rise, and the solver was taking steps of 0.6 to 1 ns.
   What was tried, each on the step bench at ss_cold: 40 fF on sense instead of on sharp (delay
   76.1, 126.0 and 63.3 ns with the bias resistor shortened) stopped the fault-free netlist at
   1.50 us. The same with the comparator clock taken through the logic ran the faulty netlist
   through but stopped the fault-free one at 31.34 us. The 20 fF on sharp with the clock through
   the logic stopped the faulty netlist at 1.81 us. At both stops of the 40 fF netlist sharp was
   at 0.63 V and falling 0.2 V a step, done was still low, and the steps were 1.7 to 1.8 ns.
   Cause: a slew-limited node is a straight ramp, which the step control takes at its ceiling. The
   stage after it (done, a plain inverter) then flips inside one step, and with it the output
   gate, the kit buffer, the bridge's threshold and, through the kit AND gate, the comparator's
   clock and latch. Where that one step fails, ngspice 45 does not recover (above). Every change
   only moved the step in which it fails.
   Fix: nothing with gain follows the trip. delay_settle's output is a starved pull-up switched by
   sharp, a straight ramp of about 0.2 V/ns (10 to 90 % in 4.7, 5.3 and 4.3 ns at tt, ss_cold and
   ff_hot), and the logic's bridge reads it with no kit buffer in between. The comparator's clock
   is the logic's strobe (sampled and pull), so its edge leaves a bridge as an event that the
   solver steps to, as every other clock and control edge in the converter does. The delay is
   71.1, 102.0 and 64.0 ns (delay bench), ratio 1.59. With it the step bench ran to its end at
   ss_cold and ff_hot (``signoff sim``), step_3pf -0.09 and -0.11 LSB, and so did the faulty
   netlist, -42.1 and -47.0 LSB.

The comparator's regeneration stopped the track bench at ff_hot
   Symptom: in the CI run of commit 7119ea5, the first with the extracted fine CDAC, the track
   bench at ff_hot stopped at 15.08 us, and ``signoff sim`` stopped at the same time point. tt
   and ss_cold ran through, and so did the step and interferer benches at every corner.
   What the run shows (the run folder copied, every node saved from 14.9 us): the comparator had
   been clocked on a bridge edge for the first decision of the 15.1 pF scan, with the pads 0.3 mV
   apart. The integrating nodes had risen to 0.50 V, the latch's source nodes xp and xn were
   falling 0.2 V a step, and both latch nodes had fallen together to 0.97 V, 9 mV apart. The
   difference grew 3.4 and 2.3 times over the last two steps of 59 and 55 ps, so the latch's
   regeneration time constant was about one step. The next point failed and was not recovered.
   Cause: the latch nodes held 2 fF of wire load and the gate and junction charge of the PSP
   devices. Their charge changes by a few fC, too little for the step control to shorten the
   step while the latch regenerates, so the solver took the regeneration at the step that the
   integrating nodes allowed. Once the loop's gain over one step passes one, the Newton matrix of
   the cross-coupled pair is near singular, and one failed point is fatal in ngspice 45 (above).
   At ff_hot the devices are fastest, so only there did the time constant reach the step. Moving
   the time points, as the extracted array did, decides whether a run meets that point.
   Not taken: a tighter chgtol (1e-16) also took the copy past the stop, but it had not reached
   17 us after 6.5 minutes, where the copy with the capacitors below took 3, because every small
   node then sets the step.
   Fix: a 9.0 fF MIM capacitor on each latch node (cells/comparator.sp). The copy then ran past
   the stop, with steps of 18 to 40 ps through the same regeneration. It costs 1.0 ns of decision
   time at ss_cold and 0.65 V (16.87 against 15.88 ns, comparator bench) and 14 fJ a decision at
   ss_cold and 0.30 V (263.9 against 249.5 fJ). The reduced case of tests/cases, rebuilt at
   ff_hot with 0, 0.1, 0.3 and 1 mV between the inputs, ran through 200 clocks without the
   capacitors, so the stop needs the converter's time points and has no reduced case.

The offset bench stopped at the common-mode ends
   Symptom: with ngspice's default step ceiling of 1 ns, the offset bench at ss_cold stopped with
   "Timestep too small" while the latch regenerated, in 5 of 30 mismatch samples at 0.65 V and 2
   of 30 at 0.38 V, and with a 0.5 ns ceiling in 1 of 30 at 0.30 V. These counts come from runs of
   the previous session, on the comparator before its latch capacitors; they were not repeated.
   Cause: the same as the regeneration note above, a latch regeneration taken at a step longer
   than its time constant, here with nothing else in the deck to hold the step short.
   Fix: the bench caps its step at 0.1 ns. With the cap and the latch capacitors, the 90 samples
   at ss_cold at 0.30, 0.65 and 0.38 V and the 30 samples of the offset row at tt in CI (commit
   e22701e) all ran to their end.

The sensor switches stopped the step bench at its sensor change
   Symptom: with the logic of commit 5b3f876 the step bench at tt stopped at 22.50 us, the
   instant its sensor windows switch, with "Timestep too small ... trouble with node
   vmeter_z_vref#branch". The bench had run through with the logic before it, and the same deck
   with its meters taken out stopped at the same point.
   Cause: each sensor capacitor reached its pad through an ideal switch, whose resistance jumps
   from 10 Tohm to 1 ohm within one Newton iteration when its control crosses the threshold, at
   the corner of a pulse source. The new logic only moved the time points (one more handshake
   when scan falls), so the event fell on a step that ngspice 45 could not recover from (above).
   What was tried: the same deck with the change 37 ns later, or 250 ns earlier, ran through, but
   that only moves the event. A resistor that falls as 10^(13 - 13 v(window)) over the pulse's
   10 ns edge ran a cut of the failing deck through 22.50 us at tt (14.6 CPU minutes, as with the
   switch), and the step bench through at every corner in the CI run of commit 9c2744a, but the
   ungated_plates fault's step bench at ff_hot stopped at 22.50 us again, on the pulse's corner.
   Fix: the resistor, driven by a window that is a smooth step in time (a tanh of 2 ns, with no
   corner for the solver to stop on), in the step and track benches.

The track bench's smooth windows connected the wrong sensors
   Symptom: in the first CI run with smooth windows (commit 3856eb9) every track conversion from
   scan 1 on landed 15 to 30 codes from its balance, at every corner.
   Cause: numparam pastes a braced sum into a B-source expression without parentheses, so
   ``time - {change + 1*period}`` became time - change + period, and the windows of scans 3 to 8
   opened at the wrong times.
   Fix: each window start in its own parentheses, and a unit test that simulates the windows of
   the track and step decks alone and checks that exactly the scan's own window is on in each scan.

The short delay's detector stopped the ungated_plates fault at ss_cold
   Symptom: in the CI run of commit 9c2744a the step bench of the ungated_plates fault stopped at
   1.8507 us at ss_cold with "Timestep too small ... cause unrecorded", in its first conversion.
   What the run shows (the run folder copied, every node saved, 3.3 CPU minutes to the stop): the
   steps had grown to 0.9 and 1.5 ns while delay_short's ramp fell through its rising detector,
   and the detector's output sense_rise climbed 0.25 V to 0.49 V in the last three points, into
   the sharpening inverter's gain region. sense_rise held 1 fF of wire and two small gates, so its
   charge never shortened the step.
   Fix: a 9.0 fF MIM capacitor on each detector output (sense_rise, sense_fall), as on the
   comparator's latch nodes. The copy then ran past the stop to 2.6 us. delay_short became
   6.78 / 6.56 ns at tt, 12.91 / 12.62 ns at ss_cold and 5.06 / 4.78 ns at ff_hot (rising /
   falling, ``signoff sim benches/blocks.toml delay`` at each corner), from 4.57 / 4.42, 9.14 /
   8.87 and 3.51 / 3.36 ns, about 8 ns more a comparison at ss_cold if each comparison passes both
   edges once. In the CI run of commit 3df683c the track bench's coarse step at ss_cold took
   5.27 us against 4.71 us in the run of commit 9c2744a, about 16 ns more a comparison, twice that
   estimate; where the other half goes was not analysed. The rows keep their margin (10 us limit).

The track bench's last scan at ss_cold ended 1.09 LSB from its balance
   Symptom: in the CI run of commit 3df683c the track bench at ss_cold ended its last scan, the
   return from the one-coarse-LSB step, at code 297 against a balance of 295.91, 1.09 LSB away,
   where a tracking conversion should end on one of the two codes beside its balance. No scan of
   the run of commit 9c2744a at ss_cold had ended more than 0.60 LSB away. Not a mistrack (2 LSB),
   and no row fails, but it is more than the quantisation.
   What the run shows (the bench's printed pad voltages at 10 ns, read around the end of the
   scan): one LSB moves the pad difference by about 0.83 mV there. At code 296 the comparator saw
   +0.13 mV on its first visit, on the way down, and decided down; then -0.05 mV coming back from
   295 and -0.14 mV coming back from 297, and decided up both times, so the conversion ended
   oscillating between 296 and 297.
   After every step the pad difference was still moving, by 0.04 to 0.18 mV (0.05 to 0.2 LSB), in
   the 130 ns to the next decision, with a sign that depends on the step; the kick at each strobe
   is about 1 mV on pad 1 and has mostly returned by the next one.
   Cause: not isolated. The settling bench, which has no comparator, leaves at most 0.012 LSB
   (Settling and decision budget), so the tail most likely comes from the comparator's kickback
   and its recovery between strobes, or from a case that bench does not set up (a run of
   same-direction steps followed by reversals, next to a coarse toggle).
   Next: the settling bench at ss_cold with the comparator connected and clocked, stepped as in
   this scan, with the pad difference read just before each strobe. Open; the staircase of the
   model_agreement row will be sensitive to it.

Timestep too small at a scan edge
   Cause: the finger-noise source steps every few hundred nanoseconds, and a step that fell at the
   same time as a corner of the scan or reset source stopped the solver.
   Fix: the noise starts 37 ns late and passes a 100 ns RC, so no step coincides with a corner.

Runs took ten times longer than the circuit needs
   Cause: ngspice cuts the truncation tolerance to 1 for the whole circuit once it holds an
   XSPICE device, and with a 10 ns print step it also caps every time step at 10 ns.
   Fix: xtrtol sets the tolerance back. It was 2 for the reason above, with a 2 ns step ceiling
   on the converter decks; it is 7 now, with the ceiling kept under 2 ns only while run is high
   (see the note on CI time below).

The solver decided the comparator
   Cause: at the default reltol of 1e-3 the node voltages converge only to about 0.5 mV at the pad
   common mode, and the comparator bench showed 4.2 mV of offset that came from the solver. In the
   whole circuit the conversions stopped finishing at reltol 3e-4, and finished at 1e-4 and 2e-4.
   Fix: reltol 1e-4, about ten times the time points of the default. The offset bench still sets
   it. The converter benches now run at 3e-4, which gave the same codes as 1e-4 on the track bench
   at ss_cold once the latch and detector capacitors were in (see the note on CI time below).

The whole circuit spent a quarter of its time in kit buffers
   Cause: each logic output passed a two-stage buffer, and the code pins had buffers of their own.
   Fix: one kit inverter between the logic and each analog input. At first the co-simulation
   wrapper inverted the bits for it, which the synthesised logic would have had to pay for in
   cells. Now the logic's own control outputs are active low (reset_n, pull_n, run_n, req_n,
   step_n, strobe_n), its code leaves in true polarity for the controller, and cdac_driver takes
   the inverted code from its kit inverter, so no bit is inverted twice and the wrapper is wiring
   only.

CI ran for 92 minutes, and the staircase would have added more
   Symptom: the CI of commit 3df683c took 5521 s on 8 cores (455 CPU-minutes), and its landing
   6182 s, close to the 120 minutes after which a landing is refused. The track bench at ss_cold
   alone took 1402 CPU-seconds with the committed options, run alone on this machine
   (``signoff sim`` on commit 777c412); under the load of CI the same run took 51 minutes.
   Where the time goes: a 3 us cut of the step bench at tt (first conversion, about 20
   comparisons) took 17,790 accepted and 7,253 rejected time points in 183 s. 55 % of the points
   fall while delay_short is in flight (12 to 19 points a nanosecond over about 630 ns), 17 %
   while the comparator's clock is high, and 72 % within 2 ns of an edge of a control net. Between
   scans the 2 ns ceiling set the step.
   Attempts, each the track bench at ss_cold run alone (CPU seconds; every one gave the same codes,
   0 mistracks and a coarse step of 5.26 or 5.27 us unless stated):

   - committed: reltol 1e-4, xtrtol 2, 2 ns ceiling: 1402 s.
   - xtrtol 7, reltol 1e-4: 1194 s. The stop at 43.56 us that the review of 16abdf9 met with
     these options no longer occurs on this netlist.
   - xtrtol 7, reltol 3e-4: 977 s. The offset row under these options read 1.702 mV against
     1.700 mV (30 samples at tt; the offset bench sets reltol 1e-4 itself).
   - the same with a 10 ns ceiling: stopped at 85.19 us with "Timestep too small ... cause
     unrecorded", 389 s in. A copy of the run folder with every node saved from 84.95 us showed the
     steps grown to 2.17 ns while delay_short's sense_rise climbed through the sharpen inverter at
     42 mV/ns, 0.19 us into scan 7. The next, longer step failed: the slow detector trip of the
     known traps, which the 2 ns ceiling had hidden.
   - 10 ns ceiling, and a pacing node that holds the step under 2 ns while run is high (a 1 mV
     sine of 10 ns period on 1 kohm and 1 pF, gated by run): 764 s, same codes.
   - the same with reltol 1e-4: 959 s, same codes.
   - pacing only while delay_short is in flight (step and tick differ): 664 s, but the largest
     error read 1.07 against 1.09 LSB and the coarse step 5.24 against 5.26 us, so the solver moved
     figures. Not kept.

   - the kept pacing on the staircase bench at ss_cold: stopped at 41.11 us, 2.1 us into scan 5,
     on the same detector trip (a copy with every node saved from 40.95 us: sense_rise climbing
     at 71 mV/ns, rise_b falling, after steps of 0.5 to 1.8 ns). The staircase at ff_hot ran
     through (model_error_lsb 1, 985 CPU-seconds).
   - a second pacing node, 20 mV of 2 ns period on 1 kohm and 1 pF, gated by step and tick
     differing, which holds the step under about 0.2 ns while delay_short is in flight: the track
     bench at ss_cold 948 s (0 mistracks, coarse step 5.27 us), step 708 s (step_3pf -0.90 LSB),
     interferer 340 s (0 LSB); the staircase at ss_cold still stopped, at 24.96 us.
   - a copy of that staircase run with every node saved from 24.60 us (8 CPU minutes to the stop
     at 24.9611 us, with the same 477,912 iterations as the bench's own run): the stop was not
     delay_short, which was idle (step and tick both high), but the comparator's latch,
     regenerating from a 0.4 mV difference between the integrating nodes at the pads' balance. Its
     difference doubled about every step of 0.12 to 0.26 ns, a regeneration time constant of about
     0.25 ns at ss_cold, so the solver took it in steps as long as the time constant, and the next
     step failed. The 2 ns pacing of run was the only bound on the step there.
   - a third pacing node, 20 mV of 1 ns period on 1 kohm and 1 pF, gated by the comparator's clock,
     which holds the step under about 0.1 ns while the clock is high (a copy of the staircase deck,
     ngspice alone): the staircase at ss_cold ran to its end in 20.6 CPU minutes, 192,762 time
     points. With 40 mV of 0.5 ns period the copy was still running after 22 minutes and was
     stopped by hand, so its end is not known.
   - the 1 ns clock pacing in the converter benches, each bench run with ``signoff sim`` at one
     corner, six side by side (commit of this note): the staircase ran through at every corner,
     model_error_lsb 1 at tt, ss_cold and ff_hot, balance_error_lsb 1.42, 0.70 and 1.30, no overrun,
     942, 1270 and 937 CPU-seconds of ngspice. The track bench at ss_cold kept 0 mistracks and a
     coarse step of 5.27 us, with a largest error of 1.106 LSB (1.09 in the CI run of commit
     3df683c); at ff_hot 0 mistracks, 3.27 us and 0.689 LSB (0.68); the step bench at ss_cold read
     step_3pf -0.910 LSB (-0.90 in the run of the second pacing node above).
   - the CI run of that commit (b7b58ef, 48 minutes): the staircase met its rows at every corner,
     but the interferer bench at tt stopped at 93.3951 us, 0.4 us into scan 5. A copy of its run
     folder with every node saved from 93.0 us (4 CPU minutes): the comparator deciding, in steps
     of 0.07 to 0.13 ns, as the integrating nodes crossed the tail devices' threshold and the
     latch's tail nodes xp and xn (1 fF each) fell from 0.88 to 0.35 V in three steps, pulling both
     latch nodes down together by 0.2 V in the last step. The 1 ns clock pacing held the step near
     0.1 ns, which this faster event needed shorter.
   - pacing 40 mV of 0.5 ns period gated by the clock alone, the same gated also by the outputs
     still being equal (the comparator undecided), and 40 mV of 0.25 ns gated the same way, each in
     a copy of the interferer's run folder at tt: all three ran to the end, in 4.96, 4.45 and 4.53
     minutes. The two undecided-gated ones in a copy of the staircase at ss_cold, the stop of the
     first attempt: both ran to the end, 0.5 ns period in 21.0 minutes (184,057 time points) and
     0.25 ns in 22.1 minutes (197,477), against 20.6 minutes for the 1 ns clock pacing. In a copy
     of the interferer's run folder at tt with the kept pacing, from 93.0 to 93.5 us, the 306 steps
     taken while the comparator decided had a median of 0.028 ns and a largest of 0.043 ns.

   Fix: the converter benches run with reltol 3e-4, xtrtol 7 and a 10 ns ceiling, paced under 2 ns
   while run is high, under 0.2 ns while delay_short is in flight and under about 0.04 ns while the
   comparator decides (40 mV of 0.25 ns period, gated by its clock and by its outputs being equal);
   the track bench was 1.5 times cheaper than before with the first two (948 against 1402 s). The
   triggers themselves, delay_short's detector and the comparator's latch deciding, are still in
   the circuit and are paced through, not removed (signoff/pending, delay_short_trigger). A detector that snaps, as delay_settle's does, would remove the first and
   is not built. The comparison still costs about 9 CPU-seconds at ss_cold (948 s over about 110
   comparisons on the track bench before the clock pacing, 1270 s over 174 on the staircase with
   the 1 ns clock pacing, about 7), against the 5 s aimed at.
   The offset bench finds each sample's offset by bisection on a held difference (15 short runs
   of 250 ns) instead of a 15 us ramp of 150 decisions: 9 CPU-minutes for 30 samples against
   about 75, sigma 1.700 mV against 1.68 mV from the ramp (CI of 3df683c), whose decisions were
   0.4 mV apart. The ungated_plates fault is judged on function_tt, the track bench at tt alone,
   where the held difference walks by about 19 codes a scan (5 mistracks, commit 9fd936e with
   xtrtol 7 and reltol 3e-4), in place of the step bench at three corners.
   The CI run of commit 33c5994, with all three pacing nodes, took 51 minutes on 8 cores (3071 s,
   180 CPU-minutes; spec checks 2134 s, faults 867 s), against 92 minutes for commit 3df683c and
   the specification's aim of 30. Its longest bench was the staircase at ss_cold, 1409 CPU-seconds
   of ngspice over 174 comparisons.

CI took two hours once the power domains were in
   Symptom: in the clean-clone CI of commit 6b06e55 the spec checks alone took 6472 s (108
   minutes) on 8 cores, against 2134 s for commit 33c5994. The staircase at ss_cold ran 84
   minutes, and it started 24 minutes in, because signoff starts runs in the order of the rows;
   the track bench at ss_cold took 68 minutes beside seven other runs and 28 minutes beside
   three.
   Cause: keep (203 transistors), the isolation gates and the input buffers on vddl, and
   logic_power took the converter from about 359 to 656 transistors, and a time point costs about
   as much more. In a 20 us cut of the track bench at tt, device evaluation took 122.6 s of 140.4
   s. In a 30 us cut, 38 % of the accepted points fell while delay_short was in flight, 30 %
   between scans at the 10 ns ceiling, 16 % while run was high otherwise, 9 % while the comparator
   decided and 4 % while the rail detector tripped.
   Attempts, each a cut of the track bench's run folder at tt or ss_cold with ngspice alone:

   - KLU in place of the default sparse solver: a 5 us cut at ss_cold fell from 139 to 59 s, but
     with ngspice's default two threads, where the sparse factorisation took 74 s. With one
     thread, as signoff runs it, the 20 us cut at tt took 137.7 s against 143.5 s with the same
     time points, and KLU needed a shunt of 1e-15 S on every node to find an operating point. Not
     kept then; taken up again below, since the cut at tt had hidden what the solver costs at
     ss_cold.
   - a 50 ns and a 100 ns step ceiling in place of 10 ns: 9543 and 9431 accepted points against
     11,564 in a 30 us cut at tt, but only 4 % and 5 % less time (198 and 196 s against 206
     s), since a step between scans takes one or two iterations. The whole track bench with a
     100 ns ceiling (``signoff sim`` beside two other runs): at tt 67,976 points against 75,500, 0
     mistracks, coarse step 3.65 us, but the largest error moved from 0.548 to 0.587 LSB; at ss_cold
     it was still running after 46 minutes, against 28 minutes with the 10 ns ceiling beside three
     other runs, and was stopped by hand. Not kept.
   - the rail's pacing only while the detector trips (rail_up between about 5 % and 95 % of the
     supply, ready low) in place of the whole time from power to ready: 423 points in two scans.
     Kept; with it the track bench ran through at tt, ss_cold and ff_hot (0 mistracks, coarse
     step 3.65, 5.23 and 3.32 us) and the staircase at ss_cold (model_error_lsb 1,
     balance_error_lsb 0.72, 2388 CPU-seconds against 1409 before the power domains), each with
     KLU as above.
   - ``make test`` runs signoff with three times as many runs side by side as there are cores, so
     that the staircase starts with the first runs and not after the mismatch samples.
   - delay_short's pacing only while one of its detectors' sense nodes is between about 5 % and
     95 % of the supply, in place of the whole flight: 11,638 accepted points against 11,564 in the
     same 30 us cut at tt. The solver takes the flight in short steps of its own, so the pacing
     costs nothing there. Not kept.

   Result: the CI run of commit f1d1232 took 138 minutes (spec checks 6148 s, faults 2051 s), with
   other runs of this project on the machine for 41 minutes of it; the staircase at ss_cold took
   5225 CPU-seconds of ngspice, against 2388 with KLU beside three other runs, and ended the spec
   checks, and the faults' track bench at tt took 34 minutes. That is past the 120 minutes after
   which a landing is refused. The 60 minutes aimed at need a comparison at about half of today's
   cost. The points while delay_short is in flight are the circuit's own, so the step is a
   delay_short whose ramp and detector the solver can cross in longer steps (signoff/pending,
   delay_short_trigger), together with fewer devices evaluated at every point.

   Second look, at one thread at ss_cold: in a 3 us cut of the track bench's run folder at
   ss_cold with ``set num_threads=1``, the default sparse solver's factorisation took 111 s and
   device evaluation 105 s of 21,018 iterations (thirteen copies side by side); at tt the same cut
   took 3.3 s of factorisation and 47.8 s of evaluation. So at ss_cold half of every iteration
   was the factorisation, whose pivots at -40 C fill the matrix in. With KLU and the 1e15 ohm
   shunt, each copy alone: 71 s against 142 s at ss_cold (factorisation 2.8 s, the same 21,088
   iterations within 0.4 %), 53 s against 57 s at tt. The ss_cold runs are the longest of the CI
   (track, step and staircase), and the CI's staircase at ss_cold had run 656,259 iterations at
   8.0 ms each against 4.8 ms at tt. Runs side by side cost little: eight copies of the cut took
   146 s of CPU each and thirteen 152 s, against 142 s alone.
   Kept: every run of signoff/suctrak.toml uses KLU with the shunt, which draws at most 1 fA a
   node at 1 V; the power bench at tt read 8.8735 nW against 8.873 nW, its sleep 3.8282 nW against
   3.8275 nW (``signoff sim signoff/suctrak.toml power --corner tt``). The whole track bench at
   tt, ss_cold and ff_hot and the staircase at ss_cold had given the same figures with KLU in the
   rail pacing attempt above.
   Result: the CI run of commit 2794740 took 80 minutes (4772 s; spec checks 3011 s, faults 1689 s),
   against 138 minutes, with every row's figure as in the run of commit f1d1232 to its printed
   digits (the conversion energy moved from 25.53 to 25.52 pJ). The staircase at ss_cold took 2402
   CPU-seconds (656,603 iterations, 3.7 ms each) and ended the spec checks; the track bench at tt
   took 1927 s beside the other runs. The faults take as long as the track bench at tt with ungated
   plates, whose walking conversions take longer than the passing ones. From the 33rd minute single
   runs of this project used cores that the CI left idle. Still over the 60 minutes aimed at
   (signoff/pending, ci_time): the two stages end on a single run each, so what remains is a cheaper
   comparison, not more runs side by side.
   Also measured, in a 30 us cut of the interferer bench at tt with KLU (one conversion, then the
   scan's rest): 10,742 points and 48,004 iterations, 7,099 of the points while run was high in
   about 1 us, 3,993 of them while delay_short was in flight at a mean step of 0.104 ns. Without
   delay_short's pacing the flight took 0.160 ns steps and the cut 5 % fewer iterations; with a
   100 ns ceiling 9 % fewer iterations but 3 % less time. Not kept: neither is worth the trips
   that the pacing guards.

Pad excursion
-------------

The pads swung to -315 mV at ff_hot when pull fell
   When a conversion ends, pull drops every high bottom plate (Cz and the CDAC plates of the code)
   while the pads float. The chip side of a pad (Cz, the CDAC and the parasitic, 14.92 pF from the
   meters at tt) follows at once, but the sensor's charge reaches it only through the 1 kohm, with
   a time constant of 7.5 ns for a 15.1 pF sensor. The bound is the instant fall: the chip node
   drops by vref times the high plate capacitance (12.0 pF at mid-scale) over 14.92 pF, from
   0.40 vref, and shares the step with the sensor, which gives -0.405 vref, -425 mV at ff_hot. A
   plate fall with time constant tf reduces it, to about -0.27 vref at 1 ns and -0.21 vref at 2 ns
   (first-order network). The 14.6 pF scan of the track bench is the worst case, because the pad
   sum there is the largest.
   Measured with the 4 um Cz driver NMOS (track bench, 14.6 pF scan): -264 mV at tt, -200 mV at
   ss_cold and -315 mV at ff_hot, below the -300 mV that we allow for the reset switch's drain
   junction.
   Fix: the Cz driver NMOS is 2 um, so Cz falls over about 1.5 ns at ff_hot. The first two scans
   of the track bench then gave -173 mV at tt and -219 mV at ff_hot. The figure of every corner is
   pad_min_mv of the track bench in ``signoff run``.

The pads swung to -356 mV at tt and -405 mV at ff_hot at the ends of the code range
   Symptom: the pad_ends bench (code 543 with 14.6 pF on pad 1, then code 0 with 14.6 pF on
   pad 2, ``signoff sim signoff/suctrak.toml pad_ends`` on the tree of commit 57fec56) read
   -356.2, -269.6 and -404.8 mV at tt, ss_cold and ff_hot, past the -300 mV of the note above.
   Cause: with every plate of one side driven, pull dropped about 6 pF of CDAC plates in under
   1 ns (coarse bit 3 in 0.67 ns at ff_hot), so the pad's chip side fell before the sensor's
   charge could return through its 1 kohm. Cz's own fall was not the cause: a resistor of 1 to
   10 kohm in series with the Cz driver's NMOS (a fall of 23 to 114 ns) still left -350 to
   -314 mV at ff_hot, in copies of the deck run by hand.
   First fix: in each plate driver's two gates, the PMOS pull-up that pull drives became
   0.15/4 um instead of 0.45/0.13 um. It acts only when pull falls, so each driven plate then fell
   over several nanoseconds, while a bit that falls during tracking still uses the unchanged
   pull-up of its code input. Lengths of 3, 4 and 5 um gave -195, -155 and -136 mV at ff_hot; a
   length for each bit chosen so that every plate falls at the same time gave -178 mV, worse than
   the spread falls of one length. The settling residues were unchanged (Settling and decision
   budget), and the track bench at ss_cold kept 0 mistracks and a coarse step of 5.27 us.
   But that device is on between scans, and its 0.6 um2 of gate leaked: the sleep bench at tt
   gave 1.47 nA for cdac_driver against 0.79 nA with the old driver.
   Fix: the pull-up is minimum again and reaches its gate through 126 um of rhigh (w 0.5 um,
   about 0.4 Mohm), which slows the gate as the long device did and leaks nothing. cdac_driver
   then draws 0.69 nA in sleep, and pad_excursion reads -120.0, -62.2 and -209.4 mV at tt,
   ss_cold and ff_hot, with coarse bit 3 falling 90 to 10 % in 15.7, 25.7 and 10.1 ns
   (``signoff sim signoff/suctrak.toml pad_ends`` on the working tree after commit 65f7baf).
   Left: with the first fix, at code 256, where pad 2 carries every plate but coarse bit 3, pad 2
   reached -141.9, -103.0 and -174.6 mV in copies of the deck run by hand, lower than at the code
   ends but inside the rule; it was not run with the resistor. The bench runs the code ends only.
   Each pull fall also draws about 1.7 pJ more through the output stages while the plates fall
   (a hand copy of the deck at tt, first fix).


Drawn fine CDAC
---------------

LVS refused the schematic's estimated wire loads
   Cause: cells/cdac_fine.sp carried twelve cparasitic loads on the bottom-plate nets, which the
   layout cannot match, and signoff reads them as ideal elements.
   Fix: the array is drawn (layout/cdac_fine.py), so the loads are gone from its schematic, and
   every bench simulates the extracted netlist instead, in both configurations and in
   benches/blocks.toml. Hand runs include build/extracted/cdac_fine.spice (make extracted).

The drawn fine unit is 3.5 % larger than the schematic's
   Cause: the extracted unit is 10.68 fF at tt against 10.32 fF of cap_cmim (bits bench on the
   extracted array, 11.66 fF at ss_cold and 9.69 fF at ff_hot). About 0.36 fF a unit is wiring
   between the plates, mostly the fringe of the TopMetal2 straps onto the Metal5 plates, and a
   smaller TopMetal1 pad did not reduce it. It scales with the unit count, so the fine DNL does not
   move, but against the 330 fF coarse unit the ratio fell to about 30.9, and every coarse toggle
   would have stepped 1.1 fine LSB short.
   Fix: the coarse unit is 15.04 um square, 341.8 fF at tt, so Cc = 32 Cf as extracted. The kit
   scales a MIM's area term with its capacitor corner but not its perimeter term, and the wiring
   not at all, so the ratio is 32.2 at the wcs corner and 31.8 at bcs: a coarse toggle steps 1.2
   and 0.8 fine LSB there.

The balance code drifted from the conversions far from mid-scale
   Symptom: a conversion about 9 pF from balance landed about 2 LSB above the balance code of its
   own capacitors at ff_hot, and about 1 LSB (9 pF) and 1.8 LSB (12 pF) above it at ss_cold.
   Cause: the balance code counted each array's whole top-plate charge as switched CDAC, with one
   unit for coarse and fine. The fine array's top plates carry 50.0 fF a side of wiring (to
   ground, to side 2 and to the dummies) at every corner, so that unit was 0.89 %, 1.34 % and
   0.35 % too large at tt, ss_cold and ff_hot. The error grows with the distance from mid-scale.
   Fix: every converter bench meters the switched charge of each array apart, from the bottom
   plates of side 1 (63 fine and 15 coarse units), and the report takes the wiring into the pad
   parasitic. A conversion's error is the switched capacitance between its own coarse and fine
   counts and the balance, in fine units. The new balance sits +1.32, +0.92 and +1.67 LSB from the
   old one at a +9 pF difference, and +1.78, +1.46 and +1.98 LSB at +12 pF (tt, ss_cold, ff_hot,
   pad sum 19.4 pF), mirrored for negative differences. The far conversions of the review were not
   run again with it.

The coarse unit is 32 fine units at tt only
   The fine unit is the extracted 2.57 um cap_cmim, about 7 % of it perimeter and wiring, which
   the kit's capacitor corner does not scale. The coarse unit is a schematic 15.04 um cap_cmim,
   0.7 % perimeter. A coarse toggle moves the charge by Cc - 31 Cf, so its DNL is Cc/Cf - 32 LSB.
   The meters of the converter benches, run alone at each corner, gave:

   ======== ========= ========= ======= ==========================
   corner   Cf        Cc        Cc/Cf   DNL at each coarse toggle
   ======== ========= ========= ======= ==========================
   tt       10.675 fF 341.71 fF 32.01   +0.01 LSB
   ss_cold  11.663 fF 375.55 fF 32.20   +0.20 LSB
   ff_hot   9.686 fF  307.84 fF 31.78   -0.22 LSB
   ======== ========= ========= ======= ==========================

   The linearity bench at nominal mismatch gave 32.19 and 31.77, with dnl_lsb 0.212 and 0.214,
   at ss_cold and ff_hot (``signoff sim signoff/suctrak.toml linearity --corner C --samples 0``
   of commit 7f70adb). The review's 31.8, 32.0 and 31.6 came from the bit-0 unit, which is 0.6 %
   larger than the mean of the 63 switched units. Drawing the coarse units like the fine ones
   would make the ratio track the corner; that is later work.

Settling and decision budget
----------------------------

The pads settle long before the comparator fires
   The settling bench (benches/settling.sp: the pad front end, both CDACs, the plate drivers and
   delay_settle on transistors, the extracted fine array, 9.2 pF pads behind 1 kohm) takes the pad
   difference at the moment delay_settle's output crosses vdd/2 and compares it with its value
   2 us later. ``signoff sim benches/blocks.toml settling`` at each corner gave:

   ======== ============== =============== ========== =====================
   corner   first settle   coarse toggle   one LSB    delay first / toggle
   ======== ============== =============== ========== =====================
   tt       0.0004 LSB     0.0006 LSB      858 uV     70.5 / 69.9 ns
   ss_cold  0.0002 LSB     0.0003 LSB      840 uV     111.4 / 100.0 ns
   ff_hot   0.0004 LSB     0.0117 LSB      870 uV     63.4 / 63.2 ns
   ======== ============== =============== ========== =====================

   The toggle is the counter's step from code 318 to 319, where coarse bit 0 and most fine bits
   change at once, with the request restarted at the code step. Most of the 0.012 LSB at ff_hot is
   the pads' leakage over the 2 us hold (0.006 LSB/us), not settling. The settled toggle moved the
   pad difference by 1.12, 1.30 and 0.90 fine LSB, which is the coarse-to-fine ratio of the drawn
   array at each capacitor corner (Drawn fine CDAC, above). The delay could be shorter, but the
   bench has run with 9.2 pF pads only, not at the range's ends, so it stays as it is.

The slowest decision fits the tracking step at ss_cold
   The plan's budget for one tracking step at ss_cold is 180 ns: 130 ns of settling, 30 ns for the
   comparator and 20 ns of logic. ``signoff sim benches/blocks.toml comparator`` at each corner,
   with the latch capacitors of the regeneration note above (Transient runs), gave these decision
   times, from the clock's mid-rail to the output's, from 0.4 mV of input, each the slower of the
   first decision after sleep and one in a running conversion:

   ========= ============ ============ ============================
   corner    0.30 V       0.65 V       0.40 vref (15 pF pad pair)
   ========= ============ ============ ============================
   tt        2.15 ns      3.13 ns      2.25 ns (0.40 V)
   ss_cold   3.32 ns      16.87 ns     3.60 ns (0.38 V)
   ff_hot    1.57 ns      1.87 ns      1.61 ns (0.42 V)
   ========= ============ ============ ============================

   The slowest, 16.87 ns at ss_cold and 0.65 V, where the PMOS pair has 0.43 V of gate drive at
   1.08 V, is inside the 30 ns. With delay_settle's 102.0 ns (112.6 ns for the first settle of a
   conversion, delay bench) the step holds 61 ns for the comparator, the logic and the plate
   drivers together. The track bench at ss_cold took 4.71 us for the one-coarse-LSB change, 29
   code steps after the 0.70 us that a conversion with no change takes, so one step is about
   138 ns there (``signoff sim`` of the track bench at ss_cold, same revision). Offset over 30
   mismatch samples at ss_cold (``signoff sim benches/blocks.toml offset --corner ss_cold --at
   cm=0.30,0.65,0.38``) had a sigma of 1.46 mV at 0.30 V, 1.30 mV at 0.65 V and 1.38 mV at
   0.38 V, against the 8 mV limit. The comparator's input noise from .noise
   (benches/comparator_noise.sp, at 0.49 vref) is an estimate, because ngspice has no periodic
   noise analysis: 175 uV rms at tt, 128 uV at ss_cold and 214 uV at ff_hot, against the plan's
   0.2 mV at tt.
