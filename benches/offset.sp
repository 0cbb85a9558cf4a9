comparator input offset from a slow differential ramp

.param vdd=1.2 vref=1.0
.include ../cells/comparator.sp

* The pad difference ramps from -span/2 to +span/2 and the comparator fires every 100 ns, so
* one decision is 0.4 mV apart from the next.
.param cm={0.49*vref} $ equal pads, a run sets the common-mode ends with --at cm
.param span=60m
.param tramp=15u

* SUPPLIES
Vlogic logic_src 0 {vdd}
Rlogic logic_src vdd_logic 10
Vdd sup 0 {vdd}
Rdd sup vdd 10

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 50n 100n)
Xbclk clk clk_src vdd_logic 0 sg13g2_buf_1

* PADS
Vp srcp 0 pwl(0 {cm - span/4} {tramp} {cm + span/4})
Vn srcn 0 pwl(0 {cm + span/4} {tramp} {cm - span/4})
Rp srcp inp 1k
Rn srcn inn 1k
Cp inp 0 15p
Cn inn 0 15p

Xcmp inp inn clk outp outn vdd 0 comparator
Xlp loadp outp vdd_logic 0 sg13g2_buf_1
Xln loadn outn vdd_logic 0 sg13g2_buf_1

.csparam supply={vdd}
.csparam tstop={tramp}
.csparam common={cm}

.control
* A decision rests on a few hundred microvolts between the integrating nodes, and the default
* reltol of 1e-3 alone shifts the offset by 4 mV, so the tolerance is set here as well.
option reltol=1e-4
save clk outp outn inp inn

* The step is capped at 0.1 ns. With the 1 ns default at ss_cold, ngspice 45 stopped with
* "Timestep too small" while the latch regenerated, in 5 of 30 samples at 0.65 V and 2 of 30
* at 0.38 V, and with a 0.5 ns cap in 1 of 30 at 0.30 V (design notes, Transient runs).
tran 1n $&tstop 0 0.1n
let cm_mv = common*1e3
echo "cm_mv = $&cm_mv"

* The first outp decision marks the flip. Its clock edge is found from the edge count, and the
* offset is taken halfway between the pad difference at that edge and at the edge before,
* where outn must have won. A flip in the first cycle or none at all means the offset is out
* of range.
let half = supply/2
let tflip = -1
meas tran tflip when v(outp)=$&half rise=1
if tflip < 0
  echo "offset_mv = failed"
  quit
end
let edge = floor((tflip - 20n)/100n)
let tedge = 20n + 100n*edge + 50p
let tprev = tedge - 100n
let tcheck = tprev + 30n
if tprev < 20n
  echo "offset_mv = failed"
  quit
end
let vdiff = v(inp) - v(inn)
meas tran vflip find vdiff at=$&tedge
meas tran vprev find vdiff at=$&tprev
meas tran nprev find v(outn) at=$&tcheck
if nprev < half
  echo "offset_mv = failed"
  quit
end
let offset = 1e3*(vflip + vprev)/2
echo "offset_mv = $&offset"
.endc

.end
