comparator input-referred noise of the preamplifier from .noise

* The figure is an estimate from .noise, because ngspice has no periodic noise analysis and
* its devices are silent in transient. A clocked copy (Xtime) gives the integration time, from
* the clk edge of a running conversion until the latch nodes have fallen by 10 % on average.
* The measured copy (Xcmp) is frozen at the middle of that time, with clk high and both
* integrating nodes held at the level they reach there. Its differential output current noise
* is referred to the input and weighted by the integrate-and-dump response of the integration
* time. Noise below 100 kHz is left out, because it changes less than the offset over a 10 us
* conversion.

.param vdd=1.2 vref=1.0
.include ../cells/comparator.sp

.param cm={0.49*vref} $ equal pads, a run sets the common-mode ends with --at cm

* SUPPLIES
Vlogic logic_src 0 {vdd}
Rlogic logic_src vdd_logic 10
Vdd sup 0 {vdd}
Rdd sup vdd 10
Vtime sup_time 0 {vdd}
Rtime sup_time vdd_time 10

* CLOCKS
Vclk clk_src 0 {vdd}
Xbclk clk clk_src vdd_logic 0 sg13g2_buf_1
Vclktime clktime_src 0 pulse(0 {vdd} 5n 100p 100p 50n 100n)
Xbclktime clktime clktime_src vdd_logic 0 sg13g2_buf_1

* INPUTS
* Driven straight from sources, so the noise is referred to the comparator pins rather than
* through the 10 MHz pole of the pad.
Vinp inp 0 dc {cm} ac 1
Vinn inn 0 dc {cm}

* MEASURED COPY
Xcmp inp inn clk outp outn vdd 0 comparator
Xlp loadp outp vdd_logic 0 sg13g2_buf_1
Xln loadn outn vdd_logic 0 sg13g2_buf_1

* INTEGRATING NODES HELD
Vholdp xcmp.dip 0 0.25
Vholdn xcmp.din 0 0.25
Hsensep sense mid Vholdp 1
Hsensen mid 0 Vholdn -1

* TIMING COPY
Xtime inp inn clktime outp_time outn_time vdd_time 0 comparator
Xlpt loadp_time outp_time vdd_logic 0 sg13g2_buf_1
Xlnt loadn_time outn_time vdd_logic 0 sg13g2_buf_1

.csparam supply={vdd}
.csparam common={cm}

.control
* KLU breaks .noise
option sparse
* tight tolerance for the timing copy, as in the offset bench
option reltol=1e-4

* INTEGRATION TIME
tran 10p 150n
let half = supply/2
let droop = 1.8*supply
let tclk = -1
let ttrip = -1
meas tran tclk when v(clktime)=$&half rise=2
let latsum = v(xtime.latp) + v(xtime.latn)
meas tran ttrip when latsum=$&droop fall=1 td=$&tclk
if tclk < 0 or ttrip < tclk
  echo "noise_uv_rms = failed"
  quit
end
let tint = ttrip - tclk
let tmid = (tclk + ttrip)/2
let vmid = -1
meas tran vmid find v(xtime.dip) at=$&tmid
if vmid < 0
  echo "noise_uv_rms = failed"
  quit
end
set integration = "$&tint"
set level = "$&vmid"
alter vholdp dc = $level
alter vholdn dc = $level

* NOISE
op
noise v(sense) vinp dec 20 100k 10g
setplot noise1
let f = frequency
let density = inoise_spectrum^2
let x = pi*f*$integration
let weight = (sin(x)/x)^2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let g = density*weight
let variance = mean(0.5*(g[1,n-1] + g[0,n-2])*df)*(n-1)
let noise = sqrt(variance)*1e6
let tint_ns = $integration*1e9
let vmid_mv = $level*1e3
echo "tint_ns = $&tint_ns"
echo "vmid_mv = $&vmid_mv"
let cm_mv = common*1e3
echo "cm_mv = $&cm_mv"
echo "noise_uv_rms = $&noise"
.endc

.end
