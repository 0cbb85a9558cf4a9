Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification
and the plan and worked concrete cases through it. A second set of cases came from a later reading
of the plan and the specification. Each finding that held is kept here with the run or test that
covers it. Where the covering part is not built yet, the row names it, and the part stands in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A +3 pF touch on one pad raises the pad sum, so the code moves about 4 LSB less than
       3 pF over the LSB, and an expected value from forced-code balance points of the stepped
       netlist hides any gain error.
     - serious
     - The step is applied at a constant pad sum (+1.5 pF on pad 1, -1.5 pF on pad 2), and the
       expected change uses the LSB from Cf, Cz, Cdac and Cp simulated in the same run.
     - step bench (row step_3pf); the one-pad compression curve for the datasheet is not run yet
   * - R2
     - With only the code driving the plates, half the plates sit at vref while the pads are
       reset, so a held difference walks the code to the end of the range.
     - serious
     - cdac_driver gates every plate with pull.
     - track bench: a difference held over three scans, mistracks, and plates_high_at_open at
       every opening of the reset switches; the planted fault ungated_plates
   * - R3
     - The pad common mode spans 0.36 V to 0.62 V, far outside a comparator window sized for
       the middle.
     - serious
     - PMOS-input comparator specified for 0.30 V to 0.65 V at 1.08 V.
     - track bench (both pads at 14.6 pF and at 5 pF); comparator bench at both common-mode ends
   * - R4
     - A falling scan edge raised done on an unfinished conversion, so a slow conversion passed.
     - serious
     - An aborted conversion raises overrun, never done, and every bench counts it; scan stays
       high for 20 us.
     - tracker testbench (abort case); mistracks in the track, step and interferer benches
   * - R5
     - Closing the reset switches before the plates fall drives the pads about 0.6 V below
       ground.
     - serious
     - pull falls first, the settling delay runs, and only then do the switches close.
     - tracker testbench (reset never closes while pull is high, and not within 50 ns of its
       fall); pad_min_mv printed by the track bench
   * - R6
     - Logic leakage and decap fill break the power budget, and a default toggle rate reports
       micro-watts.
     - serious
     - Fill cells only, power from the logic bench's activity, logic budget 28 nW.
     - power bench (row power, pending the routed logic's power); flow not built yet
   * - R7
     - A coarse bit drawn as one capacitor loses perimeter, -0.6 LSB DNL at the 7 to 8 toggle.
     - minor
     - One instance a unit.
     - cdac_coarse and cdac_fine are one instance a unit; linearity bench (dnl 0.125 LSB at most
       over 20 samples at tt in the CI run of commit 3df683c)
   * - R8
     - Cz of 9.2 pF exceeds the largest MIM device.
     - minor
     - Two 4.6 pF devices a pad.
     - pad_frontend; LVS of a drawn Cz comes with its layout
   * - R9
     - The span falls to +-10.73 pF at cap bcs.
     - minor
     - The full range is the code range 0 to 543, with the span in pF given at each corner.
     - datasheet Characteristics (span at each corner from the step bench's fine LSB, 22.51 to
       25.05 pF, CI of commit 3df683c); the linearity bench prints span_pf at tt; the span at the
       capacitor corners bcs and wcs is not run
   * - R10
     - An offset designed at the 8 mV limit fails half the seeds.
     - minor
     - Design for 6.5 mV.
     - offset bench (row offset, 30 samples): 2.26 mV sigma, met
   * - R11
     - The wake rule woke on reset and missed slow touches.
     - minor
     - Sign and magnitude, 0 disables, first conversion not counted, counting across
       conversions that move the same way.
     - logic bench (row logic_bench): first conversion after reset, a touch over several scans,
       slow drift, threshold 0
   * - R12
     - Drivers sized for 5 ns leak about 6 nW.
     - minor
     - Settle to 0.1 % in 20 ns at ss_cold.
     - cdac_driver sizing; power bench; track bench at ss_cold (pending)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Co-simulation runs the logic without gate delays, and the flow times it against an open
       period, so a routed path from the decision through the carry logic to the counter that is
       longer than delay_short (12 ns against 10 ns at the slow corner) passes every row and
       captures a half-settled code on silicon.
     - serious
     - The decision-to-counter and code-output paths are to be constrained in the flow by the
       shortest simulated delay_short at the matching corner, less the derate.
     - flow bench (rows flow_setup and flow_hold), with the budgets of flow/constraint.sdc
   * - S2
     - The track and step benches never switched coarse bits 1 and 2 apart, so swapping c1[1]
       with c1[2] between driver and array passed while it misses by 64 LSB at coarse 10.
     - serious
     - The track bench holds a difference at coarse 9 and steps to coarse 10, where bits 1 and 2
       differ, and back, and every conversion is held to its own balance code. The staircase at a
       constant sum of 0, -4, -8, -4, 0 and +4 pF comes with the model.
     - track bench (mistracks); staircase bench (model_agreement, and staircase_balance for each
       transistor code against its own balance code)
   * - S3
     - If the wake sum restarts at zero on a change of direction, a touch of +71 steps after a
       -1 step is discarded and wake never rises.
     - serious
     - A conversion that moves the other way loads its own net steps into the sum, and only a
       conversion with no net step clears it. The logic bench gets the sequence -1, +71, 0.
     - logic bench (row logic_bench), case -1, +71, 0 at threshold 63

Review of the first landed circuit
----------------------------------

The landed netlists were read, and the track bench's waveforms at typical were followed conversion
by conversion.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Every converter bench stopped in the simulator with "Timestep too small ... cause
       unrecorded", the track bench at 72.7 us at tt, so no converter row could be measured.
     - serious
     - Solver options that run the circuit through (design notes, Transient runs), and the
       events that failed first removed from the design: the comparator fires only while the
       plates are pulled, its clock leaves the logic as an event, and no stage with gain follows
       delay_settle's slew-limited trip. A regenerative trip was tried first and stopped the runs
       itself.
     - every converter bench at every corner in ``signoff run``; the reduced comparator case in
       the unit tests
   * - R14
     - The comparator fired in WAIT between two grounded pads on every conversion, a comparison's
       energy for a result that the logic ignores, and the commonest trigger of R13.
     - serious
     - The comparator clock is the logic's strobe, the settling delay's output ANDed with pull.
     - track bench (function unchanged) and power bench (conversion energy)
   * - R15
     - CI ended with an echoed "2 passed, 0 failed", fixed text and not a runner's count.
     - serious
     - .ci/run ends with pytest's own closing line, after ``signoff run``.
     - .ci/run
   * - R16
     - The pads swing to -264 mV when pull falls after the 14.6 pF conversion at tt, because
       the plates fall before the sensor's charge crosses its 1 kohm.
     - minor
     - The swing is bounded in the design notes (Pad excursion). It reached -315 mV at ff_hot,
       so the Cz driver NMOS was halved to 2 um, which slows Cz's fall.
     - pad_min_mv printed by the track bench at every corner

Review of the drawn fine CDAC and the corners
---------------------------------------------

The landed netlists, the layout script and its plot, the configurations and the pending list were
read, and the track waveforms of a clean-clone CI run at tt were followed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Tracker and counter synthesised to 161 cells with 22 registers, 26.7 nW at typical by the
       Liberty, the whole budget of the routed logic before wake, the clock tree and the flow's
       own cells.
     - serious
     - A lean rewrite with wake: the counter's carry is the plain count with one bit flipped,
       done and overrun come from the state, wake counts down from its threshold. 33.34 nW with
       wake (189 cells, 27 registers), against 19 nW aimed at; three attempts are in the design
       notes. No port buffers and no hold delay cells in the flow.
     - ``make leakage`` (a design aid); the flow's cell count and the power rows come with the
       flow, not built yet
   * - R18
     - CI took 59.5 minutes and is bound by its CPU time (440 CPU-minutes), and a staircase of
       about 455 comparisons on transistors would add about 114 minutes at ss_cold.
     - serious
     - Cut the cost of a comparison and of idle time, and choose staircase levels that switch
       every coarse bit both ways in fewer comparisons. The converter benches run with xtrtol 7
       and reltol 3e-4 and a 10 ns ceiling, paced under 2 ns while run is high, under 0.2 ns
       while delay_short is in flight and under about 0.04 ns while the comparator decides; the
       offset bench bisects (9 against about 75 CPU-minutes); the ungated_plates fault runs the
       track bench at tt alone. The staircase has six levels one coarse LSB apart, 174 to 193
       comparisons by corner on the model. Attempts and bench times are in the design notes
       (Transient runs).
     - the CI run of commit 33c5994: 51 minutes on 8 cores (180 CPU-minutes), the
       staircase's transistor run 920 s, 1409 s and 922 s of ngspice CPU at tt,
       ss_cold and ff_hot
   * - R19
     - The stock flow buffers ports, builds a clock tree and repairs hold with delay cells, all of
       it leakage for the whole scan period.
     - minor
     - No port buffers (DONT_BUFFER_PORTS), plain fill only, a buf_1 clock tree, no delay cells
       (hold is met by minimum input delays from the simulated chain), and no drive strength above
       1 (2 for buffers). The flow bench prints its cells and the hold buffers it inserted (0),
       and the power bench the routed logic's leakage and switching.
     - flow bench (cells, hold_buffers) and power bench (logic_leakage_nw) in the CI run of
       commit 33c5994: 261 cells with 27 registers, 8 clock buffers and 0 hold buffers, 37.48 nW
       of leakage

Review of the plan for the model, logic and flow
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A coarse unit one fine unit small gives a DNL of -0.5 LSB, and every coarse unit small
       exactly -1.0, so a model fault that narrows codes can never fail the dnl row.
     - serious
     - The model fault widens codes: every coarse unit drawn about 34 fine units large.
     - the fault wide_coarse_units under the linearity bench (dnl_lsb 1.84 to 1.93 LSB over 20
       samples at tt in a signoff sim of the patched copy)
   * - R21
     - The only comparator offset that CI computed was the offset row's sigma at tt, so a model
       given it would move every balance by about 2 LSB against nominal transistors at ss_cold.
     - serious
     - Each bench that uses the model simulates the comparator alone with its pad load at its
       own corner and sample and finds its offset by bisection. The model has no noise, because
       the transistors are silent in transient.
     - linearity bench (offset_mv printed with every sample)
   * - R22
     - With the slow and fast Liberty only and clock activity taken from the clock's period, the
       flow's own power report would read microwatts.
     - serious
     - The power comes from an OpenSTA session of its own with the typical Liberty and every pin
       annotated from a VCD of the routed netlist around the model over one scan period, with a
       clock that has no pin, at the VCD's own mean tick period. The bench fails on an
       unannotated pin, on power in the clock group, or on a tick activity that is not the VCD's.
       With tick constrained at 20 ns the same session read 75.4 uW instead of 38.3 nW.
     - power bench in the CI run of commit 33c5994 (logic leakage 37.48 nW, switching 1.15 nW,
       every pin annotated); unit tests of the report's checks
   * - R23
     - rst_n falling in a conversion closed the reset switches as pull fell, the case of R5, and
       an ack pulse between scans, with no tick, would be lost.
     - minor
     - Reset leads through DRAIN, so the switches close after pull has fallen and the settling
       delay has run. ack clears wake in keep at once, with no tick; the logic takes rst_n and ack
       at a tick, each in one register.
     - logic bench: a reset in a conversion, ack between scans and during a conversion, rst_n and
       ack while the logic is off; the reset test in Icarus
   * - R24
     - The flow bench and the power bench would each run the flow in one fixed folder, side by
       side.
     - minor
     - flow/run.py takes its folder as an argument and writes nothing outside it. The flow bench
       runs it in its own run folder and the power bench in a folder named flow under its own.
     - flow bench and power bench in the CI run of commit 33c5994, each with its own flow
       folder under its run folder; in that run the two did not overlap in time (power from
       17:05 to 17:10, flow from 17:17 to 17:19), so running side by side was not exercised
   * - R25
     - A conversion about 9 pF from balance lands about 2 LSB above the balance code of its own
       capacitors at ff_hot, because the balance counted the fine array's top-plate wiring as
       switched capacitance and took one unit for coarse and fine.
     - serious
     - The balance code takes switched capacitance only, coarse and fine units apart, and a
       conversion's error is the capacitance between its code and the balance, in fine units.
       The wiring goes with the pad parasitic. The step bench prints the coarse-to-fine ratio.
     - the conversion report's unit tests (a case far from mid-scale); the step bench's
       coarse_to_fine; the model uses the same split

Review of the complete specification and of the power domains
---------------------------------------------------------------

The landed design was read whole with a clean-clone CI run of commit 46e1821, the plan for the
power-gated logic and the scan timer was reviewed before any of it was built, and conversions at
the ends of the code range were run on the landed design at tt, ss_cold and ff_hot. The rows
below name the CI run of commit f1d1232.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The power row added the logic's leakage from the typical Liberty at 25 C to the analog
       part at 27 C; at 27 C the logic leaked about 7 % more and the row read about 46.5 nW
       against 45 nW.
     - serious
     - The logic is power-gated, and its leakage counts only while the header is on. Each cell
       type of the routed netlist is simulated over every input vector at the Liberty's 1.2 V and
       25 C and at the run's corner, and the Liberty's figure is scaled by the ratio
       (scripts/cell_leakage.py).
     - power bench at tt (logic_leakage_ratio, logic_leakage_nw); a unit test that the kit's
       nand2_1 and tiehi simulated at 25 C match their Liberty figures
   * - R27
     - scan reached several registers at a tick, so an edge inside the spread of their paths
       could leave the state, the outcome, the sign count and the counter's bits in
       disagreement.
     - serious
     - scan, rst_n and ack each enter one register, and the state moves on that copy; elsewhere
       they only ask for a tick.
     - logic bench: scan falling at 41 phases around a decision tick, each followed by a normal
       conversion; flow bench: the routed netlist's fanout of each port holds exactly one register
   * - R28
     - A touch whose conversion ended while ack was high was cleared with it, and the next
       conversion with no net step reloaded the sum, so the touch never woke the controller.
     - minor
     - The touch is held as pending, kept between scans, and wakes at the first conversion that
       ends with ack low.
     - logic bench: a touch of 20 against a threshold of 16 ending under ack, with wake after the
       next conversion and not again after it
   * - R29
     - The slow handshake budget paired the slow Liberty with delay_short's longest edge; on one
       die the same process at 85 C and resistor bcs gives 8.09 ns, not 12.62 ns.
     - minor
     - Each Liberty corner takes the shortest edge of its process and supply over -40 C to 85 C
       and the resistor corners: 8.085 ns at ss and 1.08 V, 4.317 ns at ff and 1.32 V.
     - the delay bench at eight corners (benches/blocks.toml, shortest handshake); flow bench
       (flow_setup)
   * - R30
     - The crossings table was older than the landed delay_short.
     - minor
     - The crossings were run again on the landed cells, keep and logic_power included.
     - ``make crossings`` on commit 6b06e55, named in doc/crossings.rst
   * - R31
     - A header small enough for its off-current budget and a 3 pF rail could not carry a tick's
       charge: 3 pF drooped 0.7 V a tick.
     - serious
     - The rail capacitor and the header are sized together against a 60 mV droop at 2.5 pC a
       tick: 30 pF and 120 um at L 0.5. The flow's late derate carries a 90 mV droop.
     - logic_power bench at every corner and at the crossings (droop_mv); flow bench
   * - R32
     - The co-simulated logic draws no current, so its rail never fell in a bench, and neither
       the restore nor the isolation was exercised.
     - serious
     - gated_logic takes every register's value away when ready falls after the header turns
       off, and floats every output that reaches an always-on gate at the middle level until the
       header is on again.
     - every converter bench; the planted fault open_pull_isolation (power row)
   * - R33
     - A 26 ms timer period on the whole circuit would cost hours a corner.
     - serious
     - The period, its spread and the start-up come from a bench of the timer alone.
     - the scan timer is not built (signoff/pending, scan_timer)
   * - R34
     - The analog sleep budget of 4 nW was below the 4.43 nW measured before gating.
     - minor
     - Budget 5 nW, and the input buffers of the gated logic move to vddl.
     - power bench (sleep_nw) and the sleep bench by block
   * - R35
     - At a saturated code with the larger pad on the driven side, a pad fell to about -377 mV
       at tt and -428 mV at ff_hot when pull fell.
     - serious
     - The plates' final fall is slowed in the plate drivers: pull's pull-up reaches each gate
       through a poly resistor.
     - pad_ends bench at every corner (project row pad_excursion, -300 mV)
   * - R36
     - After a long run in one direction a conversion stops up to 1.5 LSB short of its balance.
     - minor
     - Open: the settling bench with the comparator connected and clocked through a long run is
       not built.
     - staircase_balance; signoff/pending, long_run_lag
