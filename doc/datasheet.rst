Suctrak datasheet
=================

Suctrak converts the capacitance difference of two touch pads into a 10-bit code by asynchronous
tracking. A rising edge on ``scan`` starts a conversion from the previous code, the CDAC moves one
fine LSB per comparison, and the conversion stops after three sign changes of the comparator.
Between scans the pads are grounded and nothing is biased.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``pad1``, ``pad2``
     - analog
     - sensor pads
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V, ground
   * - ``vref``
     - supply
     - charge reference, 1.0 V within 5 %, at most ``vdd``
   * - ``scan``
     - input
     - a rising edge starts a conversion; a falling edge ends an unfinished one with ``overrun``
   * - ``rst_n``
     - input
     - loads the mid-scale code 272 (coarse 8, fine 16); during a conversion it drops the plates at
       once and closes the reset switches after the settling delay
   * - ``coarse[3:0]``, ``fine[5:0]``
     - output
     - code n = 32 coarse + fine, 0 to 543
   * - ``done``
     - output
     - high from a finished conversion to the next ``scan`` edge
   * - ``overrun``
     - output
     - high from an aborted conversion to the next ``scan`` edge
   * - ``wake``
     - output
     - high from the conversion whose sum reaches ``threshold`` until ``ack``
   * - ``ack``
     - input
     - clears ``wake`` at once, also between scans
   * - ``threshold[5:0]``
     - input
     - wake threshold in fine LSBs; 0 disables wake

Transfer
--------

With the fine unit Cf, the switched CDAC of one side Cdac = 543 Cf, the pull-up capacitor Cz, the
pad parasitic Cp and T = (Cs1 + Cs2)/2 + Cz + Cdac + Cp, the code settles at

.. code-block:: text

   n = 271.5 + (Cs1 - Cs2) (Cz + Cdac/2) / (2 Cf T)

so one fine LSB is 2 Cf T / (Cz + Cdac/2) of pad difference, 42 fF with 9.2 pF pads. The input is
the pad difference at a constant pad sum. A touch on one pad alone also raises T, so its code
change is smaller by T/(T + 1.5 pF) for 3 pF.

The fine counter is recentred on every coarse toggle: an up-step from fine 62 gives coarse + 1 and
fine 31, a down-step from fine 1 gives coarse - 1 and fine 32, so every step is one LSB. At coarse
15 and 0 the fine counter saturates at 63 and 0.

Wake
----

``wake`` tells a sleeping controller that a pad is being touched. It sums the net steps of
consecutive conversions that move the code the same way, so a touch that lands over several scans
still wakes the controller, while slow drift, which leaves conversions with no net step between its
steps, never does.

- A conversion that moves the code the same way as the sum adds its net step.
- A conversion that moves it the other way restarts the sum at its own net step.
- A conversion with no net step clears the sum.
- ``wake`` rises at the end of the conversion whose sum reaches ``threshold`` in size, and stays
  high until ``ack``. The sum then goes on, so a touch that keeps moving the code wakes again.
- The first conversion after ``rst_n`` is not counted, and a ``threshold`` of 0 disables wake.
- An aborted conversion counts like a finished one.

A conversion's net step is taken as its first run less the step that its first reversal takes
back, which is its net step for the run-then-alternate decisions of a tracking conversion. Where
comparator noise lengthens a later run, the sum can differ from the true net step by that run's
extra steps.

Characteristics
---------------

Every figure is simulated on the schematic (hand-written SPICE with junction areas and estimated
wire loads), with the fine CDAC as extracted from its layout, in the ``signoff run
signoff/suctrak.toml`` of one .ci/run on a clean clone of commit 3df683c, unless its row names
another run. The linearity rows come from the real-number model with the capacitances, the pad
parasitic and the comparator offset simulated in the same run for each mismatch sample.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Code change for a +3 pF step at a constant pad sum, less 3 pF over the LSB
     - +-2 LSB
     - -0.34 LSB
     - -0.91 LSB
     - -0.23 LSB
   * - Fine LSB at a pad sum of 18.4 pF
     -
     - 43.90 fF
     - 46.22 fF
     - 41.53 fF
   * - Span, 542 LSB at a pad sum of 18.4 pF (from the fine LSB)
     -
     - 23.79 pF
     - 25.05 pF
     - 22.51 pF
   * - Coarse unit in fine units
     - 32 (design)
     - 32.01
     - 32.20
     - 31.78
   * - Conversion time of a one-coarse-LSB change, scan edge to done
     - 10 us
     - 3.58 us
     - 5.27 us
     - 3.27 us
   * - Conversion time of an unchanged pad pair (four comparisons)
     -
     - 0.50 us
     - 0.76 to 0.77 us
     - 0.43 us
   * - Mistracks in the tracking sequence (8 conversions)
     - 0
     - 0
     - 0
     - 0
   * - Largest code error against the balance code, in fine units of capacitance
     - 2 LSB (mistrack)
     - 0.53 LSB
     - 1.09 LSB
     - 0.68 LSB
   * - Code shift under a 200 mV, 50 kHz common-mode interferer, 2 % pad mismatch
     - 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - Lowest pad voltage when pull falls (14.6 pF pads)
     -
     - -172 mV
     - -101 mV
     - -217 mV
   * - Comparator offset sigma, 30 mismatch samples
     - 8 mV
     - 1.68 mV
     -
     -
   * - DNL, largest over codes 0 to 543 in both directions, 20 mismatch samples
     - 1 LSB
     - 0.125 LSB
     -
     -
   * - INL from the end-point line, 20 mismatch samples
     - 2 LSB
     - 0.324 LSB
     -
     -
   * - Comparator input noise, an estimate from .noise (``signoff sim benches/blocks.toml
       comparator_noise`` at each corner, commit 7929691)
     -
     - 0.17 mV rms
     - 0.13 mV rms
     - 0.21 mV rms

Power
-----

.. list-table::
   :header-rows: 1

   * - Item
     - Budget or limit
     - tt
   * - Conversion energy of an unchanged pad pair, both rails
     - 50 pJ
     - 21.38 pJ
   * - Analog sleep, both rails counted at 1.2 V
     - 8 nW
     - 5.32 nW (4.09 nA from vdd, 0.34 nA from vref)
   * - Analog average at 38 Hz
     -
     - 6.13 nW
   * - Logic leakage, synthesised onto the kit's cells before the flow (``make leakage`` on commit
       3df683c: 189 cells, 27 registers)
     -
     - 33.3 nW (148.5 nW slow, 75.2 nW fast Liberty)
   * - Average power with the routed logic
     - 45 nW (25 nW stretch)
     - not measured: the logic has not been through the flow

Linearity
---------

.. figure:: linearity_tt.png

   DNL and INL against code at tt from the same run (scripts/plot_linearity.py on the linearity
   bench's table), mismatch sample 7, the sample with the largest DNL (0.125 LSB). The linearity
   bench sweeps the pad difference over codes 0 to 543 at a constant pad sum of 18.4 pF in both
   directions, in steps of 1/32 LSB, on the model with the unit capacitances of the extracted,
   mismatched fine pair, the mismatched coarse units, Cz, the pad parasitic and the comparator's
   offset, all simulated for that sample. A code edge is found to 1/32 LSB, so DNL and INL are
   quantised to 0.031 LSB. The INL steps sit at coarse toggles, where the sample's mismatched
   coarse units change the CDAC by other than 32 fine units (its mean ratio is 31.96).

Transient
---------

.. figure:: track_tt.png

   The track bench at tt from the same run: the code against the balance code of each scan's own
   simulated capacitors, each decision as the code step it made, and the pad voltages.

Not run in this revision: the model against the transistors (the staircase), the logic's flow and
the average power with the routed logic. The linearity rows run at tt only (``signoff run`` draws
its mismatch samples at tt).
