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
     - loads the mid-scale code 272 (coarse 8, fine 16)
   * - ``coarse[3:0]``, ``fine[5:0]``
     - output
     - code n = 32 coarse + fine, 0 to 543
   * - ``done``
     - output
     - high from a finished conversion to the next ``scan`` edge
   * - ``overrun``
     - output
     - high from an aborted conversion to the next ``scan`` edge

The wake logic (``wake``, ``ack``, ``threshold``) is not part of this revision.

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

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Source and run
   * - Conversion energy, no touch, both rails
     - 50 pJ (budget)
     - 18.9 pJ
     - schematic, ``signoff run signoff/suctrak.toml``, power bench at tt
   * - Analog sleep, both rails, 27 C
     - 8 nW (budget)
     - 5.1 nW
     - schematic, same run
   * - Average power, no touch, 38 Hz
     - 45 nW
     - not measured; 5.8 nW without the routed logic
     - same run; the logic's power needs the flow
   * - Comparator offset sigma
     - 8 mV
     - 2.26 mV
     - schematic, ``signoff run signoff/suctrak.toml``, offset bench, 30 samples at tt
   * - Comparator input noise
     - 
     - 0.18 mV rms, an estimate from .noise
     - schematic, benches/comparator_noise.sp
   * - Code change for +3 pF, conversion time, interferer shift, mistracks
     - as the specification
     - not measured
     - the whole-circuit transient stops early (design notes)

Only the rows that name a run were simulated. The whole-circuit benches do not run through yet, so
no transfer, timing or linearity figure of the converter is given here.
