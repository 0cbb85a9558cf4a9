Suctrak datasheet
=================

Suctrak converts the capacitance difference of two touch pads into a 10-bit code by asynchronous
tracking. A rising edge on ``scan`` starts a conversion from the previous code, the CDAC moves one
fine LSB per comparison, and the conversion stops after three sign changes of the comparator.
Between scans the pads are grounded and nothing is biased.

Pins
----

The pins of the macro, as in cells/suctrak.sp. Logic inputs and outputs are kit-cell levels on
``vdd``.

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

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - What is on
   * - Sleep
     - the end of a conversion (``done`` or ``overrun``)
     - nothing is biased: the pads are held at ground by their reset switches, the delay chains'
       bias is switched off with ``run``, the comparator's clock is low and its tail is off, the
       CDAC plates rest low, the logic's rail is switched off, and keep holds the code and the
       wake state and drives the output pins
   * - Conversion
     - a rising edge of ``scan``
     - logic_power switches the logic's rail on, and once ``ready`` is up the logic restores the
       kept values on its first tick; the reset switches open, Cz and the CDAC plates pull the pads up together, the comparator
       decides once per step of one fine LSB, paced by delay_settle (pad settling) and
       delay_short (the logic's handshake); ends after three sign changes
   * - Overrun
     - a falling edge of ``scan`` before the conversion has ended
     - the conversion stops and the pads return to ground as at its end, the code keeps the value
       it had reached, and ``overrun`` is high until the next ``scan`` edge
   * - Reset
     - ``rst_n`` low
     - the code is loaded with mid-scale 272; in a conversion the plates drop at once and the
       reset switches close after the settling delay; the first conversion after it is not
       counted by the wake sum
   * - Wake
     - the conversion whose net-step sum reaches ``threshold``
     - ``wake`` high until ``ack``; it changes nothing in the conversion

Power domains
-------------

The logic runs for a few microseconds of each 26 ms scan period, so it is switched off between
scans, and what must survive a scan is held in an always-on bank of low-leakage latches.

.. list-table::
   :header-rows: 1

   * - Domain
     - Supply
     - Contents
   * - always-on
     - ``vdd``
     - the analog blocks, logic_power, keep, the isolation gates and the interface cells
   * - gated
     - ``vddl``, switched from ``vdd``
     - the routed logic (tracker, counter and wake) and its input buffers

logic_power switches ``vddl`` on through a PMOS header (120 um, L 0.5 um) while ``power`` = ``scan``
OR ``busy`` is high, and raises ``ready`` once ``vddl`` is at least 99.7 % of ``vdd``. The 30 pF
rail capacitor carries a tick's 2.5 pC with 53.3, 50.1 and 56.2 mV of droop at tt, ss_cold and
ff_hot (``signoff sim benches/blocks.toml logic_power --corner C`` on the cells of commit 65f7baf,
unchanged since) and up to 60.0 mV at the crossings of the specification's ranges (Crossings), and
the flow's late derate takes 90 mV. While ``ready`` is low, a kit gate on ``vdd`` holds every
logic output that reaches an always-on block at its rest value: the reset switches closed and
``pull``, ``req``, ``strobe``, ``run``, ``step`` and ``save`` low.

A scan runs as follows. ``scan`` rises and the header turns on; when ``ready`` rises the logic's
first tick loads the kept code, wake sum and outcome, and the conversion starts as before. At its
end the logic raises ``save`` for one state and keep takes the new values, so the code pins change
only then, together with ``done`` or ``overrun``. Once ``scan`` has fallen and the pads are grounded,
``busy`` falls, the header turns off and ``ready`` falls with it. keep's 21 latches hold the code,
the wake sum and its sign, a pending touch, ``wake`` and the outcome, and drive the pins; ``rst_n``
loads them at any time and ``ack`` clears ``wake``.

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

Specification and results
-------------------------

Every figure below comes from the ``signoff run`` of both configurations in one .ci/run on a clean
clone of commit 2794740 on 8 cores, unless its row names another run; every row's figure equals that of
the CI run of commit f1d1232 to its printed digits, and the plots below name that run. The whole
.ci/run took 80 minutes (4772 s; spec checks 3011 s, faults 1689 s). The fine CDAC is simulated as
extracted from its layout, every other block on the schematic: hand-written SPICE with junction areas and estimated wire loads. The linearity rows come
from the real-number model with the capacitances, the pad parasitic and the comparator offset
simulated in the same run for each mismatch sample, and model_agreement compares that model with
the transistors.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Verdict
   * - function_tt: mistracks of the tracking sequence (8 conversions), transistors
     - 0
     - 0
     - 
     - 
     - met
   * - function: the same at every corner
     - 0
     - 0
     - 0
     - 0
     - met
   * - step_3pf: code change for a +3 pF step at a constant pad sum, less 3 pF over the LSB
     - +-2 LSB
     - -0.44 LSB
     - -0.98 LSB
     - -0.27 LSB
     - met, 1.02 LSB margin at ss_cold
   * - coarse_step_time: conversion time of a one-coarse-LSB change, scan edge to done
     - 10 us
     - 3.65 us
     - 5.23 us
     - 3.32 us
     - met, 4.77 us margin at ss_cold
   * - interferer: code shift under 200 mV, 50 kHz common mode, 2 % pad mismatch
     - 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - met
   * - offset: comparator offset sigma, 30 mismatch samples, schematic
     - 8 mV
     - 1.70 mV
     - 
     - 
     - met
   * - dnl: largest DNL over codes 0 to 543, 20 mismatch samples, model
     - 1 LSB
     - 0.125 LSB
     - 0.305 LSB
     - 0.339 LSB
     - met
   * - inl: largest INL from the end-point line, 20 mismatch samples, model
     - 2 LSB
     - 0.324 LSB
     - 0.395 LSB
     - 0.600 LSB
     - met
   * - model_agreement: largest code difference of model and transistors on the staircase
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - met at the limit
   * - power: average power at 38 Hz, no touch, with the routed logic
     - 45 nW
     - 8.87 nW
     - 
     - 
     - met, 36.13 nW margin
   * - power_stretch (stretch, gates nothing)
     - 25 nW
     - 8.87 nW
     - 
     - 
     - met, 16.13 nW margin
   * - logic_bench: failed checks of the self-checking logic bench
     - 0
     - 0 of 11399
     - 
     - 
     - met
   * - logic_reset: outputs unknown after reset in Icarus
     - 0
     - 0
     - 
     - 
     - met
   * - flow_violations: router violations, opens and shorts
     - 0
     - 0
     - 
     - 
     - met
   * - flow_setup: worst setup slack, slow and fast Liberty, derated
     - 0 ns at least
     - 1.825 ns (fast; 3.250 ns slow)
     - 
     - 
     - met
   * - flow_hold: worst hold slack, slow and fast Liberty, derated
     - 0 ns at least
     - 0.003 ns (slow; 0.034 ns fast)
     - 
     - 
     - met, 3 ps margin

The flow rows and the logic rows have no analog corner: the flow times the routed logic against
the kit's slow and fast Liberty itself, and the logic bench runs around the model. dnl and inl are
rows at tt; their ss_cold and ff_hot columns come from ``signoff sim signoff/suctrak.toml linearity
--corner C`` (20 samples each) on commit f1d1232. The project's own rows, and the fine CDAC's
configuration:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - staircase_balance: each transistor code against its own balance code
     - 2 LSB
     - 1.43 LSB
     - 0.72 LSB
     - 1.33 LSB
   * - staircase_overruns
     - 0
     - 0
     - 0
     - 0
   * - pad_excursion: lowest pad voltage when pull falls at codes 543 and 0, largest pad driven
     - -300 mV at least
     - -120.0 mV
     - -62.2 mV
     - -209.4 mV
   * - fine_dnl (signoff/cdac_fine.toml): DNL of the extracted, mismatched fine pair, 20 samples
     - 1 LSB
     - 0.080 LSB
     -
     -

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - largest code error against the balance code, tracking sequence
     - 0.55 LSB
     - 0.60 LSB
     - 0.66 LSB
     - track
   * - fine LSB at a pad sum of 18.4 pF
     - 43.83 fF
     - 46.17 fF
     - 41.51 fF
     - step
   * - span, 542 LSB at a pad sum of 18.4 pF (from the fine LSB)
     - 23.76 pF
     - 25.02 pF
     - 22.50 pF
     - step
   * - coarse unit in fine units (32 by design)
     - 32.01
     - 32.20
     - 31.78
     - step
   * - lowest pad voltage when pull falls (14.6 pF pads)
     - -121 mV
     - -59 mV
     - -188 mV
     - track
   * - transistor run of the staircase, CPU seconds of ngspice (KLU)
     - 1896 s
     - 2402 s
     - 1873 s
     - staircase

A tracking conversion ends on one of the two codes beside its balance, so code errors up to 1 LSB
are its quantisation.

Model against the transistors
-----------------------------

The staircase bench (benches/staircase.py) holds the pad sum at 18.4 pF and steps the pad
difference 0, -1.4, 0, +1.4, +2.8 and +4.2 pF, one scan a level, each step about one coarse LSB, so
the coarse count goes 8, 7, 7, 8, 9, 10 and every coarse bit switches both ways, each pair of
coarse bits differing in one of the counts. It runs the sequence on the transistors, with the
extracted fine CDAC, and on the model with the capacitances, the pad parasitic, the comparator's
offset and the delays simulated in the same run at the same corner, and compares the codes level
by level (model_agreement). Each transistor code is also held to its own balance code
(staircase_balance), so a coarse wiring error that the model shares still fails. The model agrees
to 1 LSB, the limit, at every corner: one code of quantisation, since a tracking conversion may end
on either code beside its balance. The model leaves out the extracted fine array's cross-coupling
between the sides, about 0.1 LSB (signoff/pending, model_cross_coupling).

Power
-----

The power bench (benches/power.py) runs two scans of an unchanged pad pair on the transistors, keep,
the isolation and logic_power included, and takes the conversion energy from the second scan and the
sleep current from the quiet stretch after it. Two copies of logic_power on supplies of their own
give the recharge of an emptied rail at each scan and the header's off current with ``vddl`` at
0 V, because the co-simulated logic draws nothing from the converter's own rail. The routed logic's
part comes from the flow run in the bench's own folder: its leakage for the 20 us that the header
is on in each scan (the typical Liberty's figure brought to the corner by its cells simulated at
25 C and at the corner), its switching from the activity of one conversion and the sleep after it
(12 ticks), and the recharge of its nets. Every part is taken over one 38 Hz scan period. Each
column is ``signoff sim signoff/suctrak.toml power --corner C`` on commit 79eb71d, whose scan edges
are smooth steps with no corner (design notes, Power domains); the CI run of commit 2794740, with
the scan's corners, read 8.8735 nW at tt against 8.8732 nW here.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Conversion of an unchanged pad pair, both rails
     - 50 pJ
     - 25.52 pJ, 0.97 nW
     - 22.11 pJ, 0.84 nW
     - 33.96 pJ, 1.29 nW
   * - Always-on sleep, both rails
     - 5 nW with the header
     - 3.83 nW (3.18 nA from vdd, 0.01 nA from vref)
     - 0.26 nW (0.215 nA from vdd, -0.0002 nA from vref, as printed)
     - 251.73 nW (208.85 nA from vdd, 0.92 nA from vref)
   * - Header off, ``vddl`` at 0 V
     -
     - 0.62 nW (0.52 nA)
     - 0.02 nW (0.014 nA)
     - 36.01 nW (30.01 nA)
   * - Recharge of the 30 pF rail each scan
     - 3.5 nW for the gated logic
     - 1.77 nW (46.6 pJ)
     - 1.57 nW (41.4 pJ)
     - 1.91 nW (50.2 pJ)
   * - Recharge of the logic's nets each scan
     -
     - 0.22 nW (3.95 pF)
     - 0.18 nW
     - 0.26 nW
   * - Logic leakage while on
     -
     - 0.04 nW (55.8 nW for 20 us)
     - 0.003 nW (4.42 nW for 20 us)
     - 2.30 nW (3024 nW for 20 us)
   * - Logic switching
     -
     - 1.42 nW (37.5 pJ over 12 ticks)
     - 1.15 nW
     - 1.72 nW
   * - Average power
     - 45 nW (25 nW stretch)
     - 8.87 nW
     - 4.02 nW
     - 295.22 nW

The rows judge the average at tt, 8.87 nW against 45 nW and the 25 nW stretch. At ff_hot the
always-on blocks and the header's off current are 97 % of the average: they leak 66 and 58 times
more than at tt. At ss_cold the leakage nearly vanishes, and the charge moved at each scan (the
conversion, the rail's recharge, the logic's switching and nets) is 93 % of the 4.02 nW. Every
current is counted at 1.2 V. The logic's switching at ss_cold and ff_hot is the typical Liberty's
energy scaled by the square of the corner's supply, an estimate.

.. figure:: power.png

   The average power's parts at tt from the power bench (scripts/plot_power.py on its log), CI run
   of commit f1d1232. The switched rail's recharge and the logic's switching take 39 % of
   it, the always-on blocks' sleep 43 %.

The sleep bench (benches/sleep.sp) gives each always-on block's sleep current from a supply of its
own, both rails, with the converter between scans (``signoff sim signoff/suctrak.toml sleep
--corner C`` on commit f1d1232):

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - pad_frontend
     - 0.220 nA
     - 0.018 nA
     - 3.974 nA
   * - cdac_driver
     - 0.690 nA
     - 0.029 nA
     - 38.6 nA
   * - comparator
     - 0.246 nA
     - 0.008 nA
     - 14.3 nA
   * - delay_settle
     - 0.081 nA
     - 0.004 nA
     - 5.297 nA
   * - delay_short
     - 0.165 nA
     - 0.008 nA
     - 9.666 nA
   * - logic_power, header off with vddl at 0 V
     - 0.767 nA
     - 0.034 nA
     - 35.7 nA
   * - keep
     - 0.342 nA
     - 0.016 nA
     - 40.3 nA
   * - pin input buffers (scan, ack, rst_n)
     - 0.272 nA
     - 0.010 nA
     - 17.0 nA
   * - isolation gates
     - 1.438 nA
     - 0.111 nA
     - 54.9 nA
   * - all blocks
     - 4.220 nA
     - 0.239 nA
     - 219.7 nA

.. figure:: sleep.png

   The same on a logarithmic scale (scripts/plot_sleep.py on the three runs' logs).

Routed logic
------------

flow/run.py runs the kit's stock OpenROAD flow on rtl/suctrak_logic.sv and times the routed result
at the slow and fast Liberty one corner at a time. The tick's period at each corner is the shortest
delay_short edge of its process and supply over -40 C to 85 C and the resistor corners, less 5 %:
8.085 ns at ss and 1.08 V, 4.317 ns at ff and 1.32 V (delay bench at eight corners). The late derate
is 5 % times the slowing of a 90 mV droop of the gated rail (1.226 slow, 1.136 fast), the early
derate 5 %. Fill is plain, with no decap and no port buffers (every port meets a kit cell inside
the macro), and the resizer meets hold with plain buffers, as the delay cells are kept out. In the
flow bench of the CI run of commit 2794740: 399 cells (32
registers, 12 clock buffers, 23 hold buffers) and 1589 fill cells, 0 violations, setup slack
1.825 ns at the fast corner and 3.250 ns at the slow one, and hold slack 0.034 ns at the fast
corner and 0.003 ns at the slow one. scan, rst_n and ack each reach exactly one register.

.. figure:: routed_logic.png

   The routed logic from the flow bench's final DEF (scripts/plot_routed.py), CI run of commit
   f1d1232: cells by kind over the routed wires.

Plots
-----

.. figure:: transfer.png

   Code against pad difference on the model at a pad sum of 18.4 pF, mismatch sample 1 at each
   corner (scripts/plot_transfer.py on the linearity bench's table; tt from the CI run of commit
   f1d1232, ss_cold and ff_hot from ``signoff sim signoff/suctrak.toml linearity --corner C`` on
   the same commit): 43.87, 46.46 and 41.27 fF a code at tt, ss_cold and ff_hot.

.. figure:: linearity_tt.png

   DNL and INL against code at tt (scripts/plot_linearity.py), CI run of commit f1d1232, mismatch
   sample 7, the sample with the largest DNL (0.125 LSB). The linearity bench sweeps the pad
   difference over codes 0 to 543 at a constant pad sum in both directions, in steps of 1/32 LSB,
   so DNL and INL are quantised to 0.031 LSB. The INL steps sit at coarse toggles, where the
   sample's mismatched coarse units change the CDAC by other than 32 fine units.

.. figure:: conversion_time.png

   Conversion time, scan edge to done, against the code change of each conversion of the track
   and step benches at the three corners (scripts/plot_conversion_time.py), CI run of commit
   f1d1232: about 0.1 us a code at tt and ff_hot and 0.16 us at ss_cold once a conversion runs, and
   0.56, 0.87 and 0.48 us for an unchanged pair at tt, ss_cold and ff_hot, which includes the
   logic's rail coming up. The 10 us limit is for one coarse LSB, 32 codes; the 64-code step at
   ss_cold took 10.47 us.

.. figure:: compression.png

   The code change of a touch on pad 1 alone against the same capacitance split over both pads,
   on the model at typical (scripts/plot_compression.py with model/typical.params, commit f1d1232): a
   3 pF touch on one pad gives 0.94 of the split change, since it also raises the pad sum. Below
   1 pF the ratio is set by the one-LSB quantisation.

.. figure:: track_tt.png

   The track bench at tt, CI run of commit f1d1232 (scripts/plot_track.py): the code against the
   balance code of each scan's own simulated capacitors, each comparator decision as the code step
   it made, the pad voltages and the scan and pull signals. The code pins change when keep takes
   the new code at the end of each conversion.

.. figure:: cdac_fine.png

   The drawn fine CDAC pair (scripts/plot_array.py, from the placement of layout/cdac_fine.py),
   74.88 um x 45.00 um: 2 x 63 units of 10.3 fF in an 8 x 16 core, each side in alternate column
   pairs, every bit but bit 0 point-symmetric about the centre, in a ring of 52 dummies.

Not run in this revision: the crossings of the specification's ranges on the whole circuit (the
block benches ran at the crossings, in Crossings), DNL and INL on the transistors (the
linearity is the model's), and the logic's glitch power (signoff/pending, glitch_power).
