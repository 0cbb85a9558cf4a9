Crossings
=========

Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI,
with ``make crossings`` (the five benches of benches/blocks.toml, the fine CDAC as extracted) on
the cells of commit 6b06e55. The crossings are corners of benches/blocks.toml:

=========== ======= ====== ======= =============== =======
crossing    devices vdd    temp    res and cap     vref
=========== ======= ====== ======= =============== =======
x_ss_cold   ss      1.08 V -40 C   typical         0.95 V
x_ff_low    ff      1.08 V 85 C    bcs             1.05 V
x_ff_wcs    ff      1.32 V 85 C    wcs             1.05 V
x_ss_bcs    ss      1.08 V -40 C   bcs             0.95 V
=========== ======= ====== ======= =============== =======

No block stopped working and no bench missed its own check, so no crossing became a row of the
project's configuration. logic_power's droop at x_ff_low sits at its 60 mV design limit, which the
flow's derate covers with a 90 mV droop.

Comparator
----------

benches/comparator.sp: the slower of the first decision after sleep and one in a running
conversion, with 0.4 mV between the inputs behind 1 kohm and 15 pF, and the decision failures
(wrong output, no decision, or outputs not reset).

=========== ============ ============ ============== ========
crossing    0.30 V       0.65 V       0.40 vref      failures
=========== ============ ============ ============== ========
x_ss_cold   3.22 ns      16.17 ns     3.49 ns        0
x_ff_low    2.27 ns      3.30 ns      2.42 ns        0
x_ff_wcs    1.66 ns      1.98 ns      1.70 ns        0
x_ss_bcs    3.12 ns      15.47 ns     3.38 ns        0
=========== ============ ============ ============== ========

The slowest decision, 16.17 ns at the 0.65 V end with slow devices at -40 C, is within the
30 ns that the tracking step gives the comparator.

Delay chains
------------

benches/delay.sp: the rising delay of delay_settle on a request in a running conversion (the first
request after run in brackets), and delay_short rising and falling.

=========== ===================== =================
crossing    delay_settle          delay_short
=========== ===================== =================
x_ss_cold   85.4 ns (95.0 ns)     10.99 / 10.75 ns
x_ff_low    65.3 ns (65.1 ns)     6.19 / 5.94 ns
x_ff_wcs    97.9 ns (97.4 ns)     6.77 / 6.31 ns
x_ss_bcs    68.4 ns (76.4 ns)     8.98 / 8.84 ns
=========== ===================== =================

delay_short is slower than in the table that this one replaces, because its detector outputs carry
9 fF each since (design notes, Transient runs). The resistor corner moves delay_settle more than the
devices do, because its bias current is set by the rhigh resistor: the wcs resistor with fast
devices (97.9 ns) is as slow as ss_cold itself (101.9 ns). The shortest delay_short edge of each
process over the temperature range and the resistor corners sets the flow's handshake budget.

Settling
--------

benches/settling.sp: the pad difference still to settle when delay_settle fires, for the first
settle of a conversion and for a coarse toggle, in fine LSB, and the settled step of the toggle.

=========== ============ ============ ========= ================ ===========
crossing    first        toggle       one LSB   delay            toggle step
=========== ============ ============ ========= ================ ===========
x_ss_cold   0.0002 LSB   0.0002 LSB   815 uV    93.5 / 83.7 ns   1.12 LSB
x_ff_low    0.0004 LSB   0.0116 LSB   870 uV    64.6 / 64.3 ns   0.90 LSB
x_ff_wcs    0.0003 LSB   0.0104 LSB   929 uV    97.2 / 96.9 ns   1.29 LSB
x_ss_bcs    0.0003 LSB   0.0002 LSB   787 uV    74.9 / 67.0 ns   0.91 LSB
=========== ============ ============ ========= ================ ===========

As at the main corners, most of the toggle residue at 85 C is the pads' leakage over the 2 us
hold, not settling. The toggle step follows the capacitor corner (1.29 LSB with wcs capacitors,
0.90 LSB with bcs), because the kit scales a MIM's area term but not its perimeter or the wiring.

keep
----

benches/keep.sp: a pattern and its complement each written and held for one 26.3 ms scan period
with every data input at vdd/2, rst_n and ack at any time, and the block's own power while it holds.

=========== ======== ============== ==========
crossing    errors   slowest write  own power
=========== ======== ============== ==========
x_ss_cold   0        13.1 ns        0.013 nW
x_ff_low    0        12.1 ns        35.2 nW
x_ff_wcs    0        11.8 ns        39.8 nW
x_ss_bcs    0        13.0 ns        0.013 nW
=========== ======== ============== ==========

The errors count the hold, reset, ack and write checks together.

logic_power
-----------

benches/logic_power.sp: ready from an empty rail, and the droop under 16 ticks of 2.5 pC 10 ns
apart.

=========== ============ ================= ========= ============
crossing    ready        vddl at ready     droop     ready falls
=========== ============ ================= ========= ============
x_ss_cold   132.9 ns     99.95 %           53.3 mV   1.3 ns
x_ff_low    83.4 ns      99.87 %           60.0 mV   0.7 ns
x_ff_wcs    73.5 ns      99.81 %           49.4 mV   0.6 ns
x_ss_bcs    122.8 ns     99.95 %           57.1 mV   1.3 ns
=========== ============ ================= ========= ============
