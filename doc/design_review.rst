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
     - cdac_coarse and cdac_fine are one instance a unit; linearity bench not built yet
   * - R8
     - Cz of 9.2 pF exceeds the largest MIM device.
     - minor
     - Two 4.6 pF devices a pad.
     - pad_frontend; LVS of a drawn Cz comes with its layout
   * - R9
     - The span falls to +-10.73 pF at cap bcs.
     - minor
     - The full range is the code range 0 to 543, with the span in pF given at each corner.
     - linearity bench and datasheet table, not built yet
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
     - wake logic and its bench, not built yet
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
     - flow script, not built yet (rows flow_setup and flow_hold stay pending)
   * - S2
     - The track and step benches never switched coarse bits 1 and 2 apart, so swapping c1[1]
       with c1[2] between driver and array passed while it misses by 64 LSB at coarse 10.
     - serious
     - The track bench holds a difference at coarse 9 and steps to coarse 10, where bits 1 and 2
       differ, and back, and every conversion is held to its own balance code. The staircase at a
       constant sum of 0, -4, -8, -4, 0 and +4 pF comes with the model.
     - track bench (mistracks); staircase bench not built yet
   * - S3
     - If the wake sum restarts at zero on a change of direction, a touch of +71 steps after a
       -1 step is discarded and wake never rises.
     - serious
     - A conversion that moves the other way loads its own net steps into the sum, and only a
       conversion with no net step clears it. The logic bench gets the sequence -1, +71, 0.
     - wake logic and logic bench, not built yet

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
