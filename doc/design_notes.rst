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

Transient runs
--------------

Timestep too small a few comparisons into a run (open)
   Symptom: with second-order Gear integration at reltol 1e-4 the whole circuit stops with
   "Timestep too small ... cause unrecorded" a few comparisons into the second or a later
   conversion of every converter bench, and at some corners in the first. Where it was traced, it
   came while the detector of delay_settle tripped, before any logic event, and it moves from scan
   to scan with any change of the circuit or the options.
   Tried, each failing again on the step or power bench: trapezoidal integration, a 10 ns step
   ceiling, 50 Newton iterations a point, abstol 0.1 nA, gmin 10 pS, chgtol 1e-13 C, the kit MIMs
   instanced as their bare cmim_core model, the KLU solver, a further 1 ns delay inside the
   co-simulated logic, a plain inverter detector in delay_settle, and shorter load devices in its
   present detector. Backward Euler (maxord 1) ran the power bench through and passed the points
   where the step bench failed, but at about 3,000 time points and 50 s of CPU time a comparison,
   so the track bench would take more than an hour a corner.
   Status: the cause is not found. The converter rows stay unmeasured and pending, and the next
   step is a reduced case (the settling delay, the comparator and the co-simulated logic alone)
   that reproduces the failure.
   The logic's outputs now change 1 ns after its inputs, about a routed gate's delay, because at
   10 ps Icarus ran ahead of the solver after a rejected time point ("XSPICE time is behind
   vtime"). That change did not remove the failure above.

Timestep too small at a scan edge
   Cause: the finger-noise source steps every few hundred nanoseconds, and a step that fell at the
   same time as a corner of the scan or reset source stopped the solver.
   Fix: the noise starts 37 ns late and passes a 100 ns RC, so no step coincides with a corner.

Runs took ten times longer than the circuit needs
   Cause: ngspice cuts the truncation tolerance to 1 for the whole circuit once it holds an
   XSPICE device, and with a 10 ns print step it also caps every time step at 10 ns.
   Fix: ``xtrtol=7`` restores the usual tolerance and every transient gives a 100 ns step ceiling.

The solver decided the comparator
   Cause: at the default reltol of 1e-3 the node voltages converge only to about 0.5 mV at the pad
   common mode, and the comparator bench showed 4.2 mV of offset that came from the solver. In the
   whole circuit the conversions stopped finishing at reltol 3e-4, and finished at 1e-4 and 2e-4.
   Fix: every run uses reltol 1e-4, about ten times the time points of the default.

The whole circuit spent a quarter of its time in kit buffers
   Cause: each logic output passed a two-stage buffer, and the code pins had buffers of their own.
   Fix: the logic hands out the analog-bound bits inverted and a kit inverter restores each one,
   and the code pins take the bridge's output directly.
