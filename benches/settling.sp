Pad settling residue at the settling delay's trip

.param vdd=1.2 vref=1.0

* SCHEDULE
* Run rises, the pads are released 5 ns later, and pull and the request rise 10 ns after that,
* as the tracker's first ticks space them. Each code then holds for 2 us, long enough that the
* pad difference at its end is the final value.
.param wake=1u release={wake + 5n} start={release + 10n} hold=2u
.param lsb_at={start + hold} approach={lsb_at + hold} toggle={approach + hold}
.param stop={toggle + hold + 10n}
.param edge=0.1n

* The toggle request falls with the decision and rises again exactly at the code step. The tracker
* raises it one handshake after the step, so this is the shorter settle.
.param decision={toggle - 10n}

* SUPPLIES
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 10
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* SENSORS
Rpad1 pad1 s1 1k
Rpad2 pad2 s2 1k
Csensor1 s1 0 9.2p
Csensor2 s2 0 9.2p

* FINGER
* The fixture's finger coupling with its noise sources at rest.
Cfinger1 finger1 s1 0.5p
Cfinger2 finger2 s2 0.5p
Rfinger1 finger1 0 10k
Rfinger2 finger2 0 10k
Csmooth1 finger1 0 10p
Csmooth2 finger2 0 10p

* ANALOG BLOCKS
xfront pad1 pad2 reset pull vref vdd 0 pad_frontend
xcoarse pad1 pad2 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 cdac_coarse
xfine pad1 pad2 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 0 cdac_fine
xdriver code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2 code_n_1 code_n_0 pull
+ c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0
+ vref vdd 0 cdac_driver
xcomp pad1 pad2 clk outp outn vdd 0 comparator
xsettle req sampled run vdd 0 delay_settle

* CONTROL
* Each source stands for the logic's inverted output, and a kit inverter restores the bit. The
* comparator is never clocked, so it loads the pads in its reset phase only.
Vreset reset_bar 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Vpull pull_bar 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)
Vrun run_bar 0 pwl(0 {vdd} {wake} {vdd} {wake + edge} 0)
Vreq req_bar 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0
+ {decision} 0 {decision + edge} {vdd} {toggle} {vdd} {toggle + edge} 0)
Vstrobe strobe_bar 0 dc {vdd}
xireset reset reset_bar vdd 0 sg13g2_inv_1
xipull pull pull_bar vdd 0 sg13g2_inv_2
xirun run run_bar vdd 0 sg13g2_inv_1
xireq req req_bar vdd 0 sg13g2_inv_1
xistrobe clk strobe_bar vdd 0 sg13g2_inv_2

* CODE
* 272 (coarse 8, fine 16), 273 at lsb_at, 318 (coarse 8, fine 62) at approach and 319 (coarse 9,
* fine 31) at toggle. Coarse bits 2 and 1 stay low and coarse bit 3 and fine bit 4 stay high. Each
* source stands for the logic's code pin, and a kit inverter hands cdac_driver the inverted bit.
Vcoarse3 coarse_3 0 dc {vdd}
Vcoarse2 coarse_2 0 dc 0
Vcoarse1 coarse_1 0 dc 0
Vcoarse0 coarse_0 0 pwl(0 0 {toggle} 0 {toggle + edge} {vdd})
Vfine5 fine_5 0 pwl(0 0 {approach} 0 {approach + edge} {vdd} {toggle} {vdd} {toggle + edge} 0)
Vfine4 fine_4 0 dc {vdd}
Vfine3 fine_3 0 pwl(0 0 {approach} 0 {approach + edge} {vdd})
Vfine2 fine_2 0 pwl(0 0 {approach} 0 {approach + edge} {vdd})
Vfine1 fine_1 0 pwl(0 0 {approach} 0 {approach + edge} {vdd})
Vfine0 fine_0 0 pwl(0 0 {lsb_at} 0 {lsb_at + edge} {vdd}
+ {approach} {vdd} {approach + edge} 0 {toggle} 0 {toggle + edge} {vdd})
xic3 code_n_9 coarse_3 vdd 0 sg13g2_inv_1
xic2 code_n_8 coarse_2 vdd 0 sg13g2_inv_1
xic1 code_n_7 coarse_1 vdd 0 sg13g2_inv_1
xic0 code_n_6 coarse_0 vdd 0 sg13g2_inv_1
xif5 code_n_5 fine_5 vdd 0 sg13g2_inv_1
xif4 code_n_4 fine_4 vdd 0 sg13g2_inv_1
xif3 code_n_3 fine_3 vdd 0 sg13g2_inv_1
xif2 code_n_2 fine_2 vdd 0 sg13g2_inv_1
xif1 code_n_1 fine_1 vdd 0 sg13g2_inv_1
xif0 code_n_0 fine_0 vdd 0 sg13g2_inv_1

* WIRE LOADS
* The top cell's values.
XCWc13 c1_3 0 cparasitic c=20f
XCWc12 c1_2 0 cparasitic c=12f
XCWc11 c1_1 0 cparasitic c=8f
XCWc10 c1_0 0 cparasitic c=6f
XCWc23 c2_3 0 cparasitic c=20f
XCWc22 c2_2 0 cparasitic c=12f
XCWc21 c2_1 0 cparasitic c=8f
XCWc20 c2_0 0 cparasitic c=6f
XCWf15 f1_5 0 cparasitic c=6f
XCWf14 f1_4 0 cparasitic c=5f
XCWf13 f1_3 0 cparasitic c=5f
XCWf12 f1_2 0 cparasitic c=5f
XCWf11 f1_1 0 cparasitic c=5f
XCWf10 f1_0 0 cparasitic c=5f
XCWf25 f2_5 0 cparasitic c=6f
XCWf24 f2_4 0 cparasitic c=5f
XCWf23 f2_3 0 cparasitic c=5f
XCWf22 f2_2 0 cparasitic c=5f
XCWf21 f2_1 0 cparasitic c=5f
XCWf20 f2_0 0 cparasitic c=5f
XCWreset reset 0 cparasitic c=10f
XCWpull pull 0 cparasitic c=40f
XCWrun run 0 cparasitic c=10f
XCWreq req 0 cparasitic c=5f
XCWclk clk 0 cparasitic c=10f
XCWoutp outp 0 cparasitic c=5f
XCWoutn outn 0 cparasitic c=5f
XCWsamp sampled 0 cparasitic c=5f
XCWcd9 code_n_9 0 cparasitic c=8f
XCWcd8 code_n_8 0 cparasitic c=8f
XCWcd7 code_n_7 0 cparasitic c=8f
XCWcd6 code_n_6 0 cparasitic c=8f
XCWcd5 code_n_5 0 cparasitic c=8f
XCWcd4 code_n_4 0 cparasitic c=8f
XCWcd3 code_n_3 0 cparasitic c=8f
XCWcd2 code_n_2 0 cparasitic c=8f
XCWcd1 code_n_1 0 cparasitic c=8f
XCWcd0 code_n_0 0 cparasitic c=8f

.csparam half={vdd / 2} start={start} decision={decision} toggle={toggle} hold={hold}
.csparam lsb_at={lsb_at} approach={approach} stop={stop}

.control
save v(pad1) v(pad2) v(req) v(sampled) v(pull) v(code_n_0) v(code_n_6)
tran 0.1n $&stop

let pad_difference = v(pad1) - v(pad2)

* TRIP TIMES
* A failed measure keeps the value that it had, so each starts at -1.
let req_first = -1
let req_toggle = -1
let sampled_first = -1
let sampled_toggle = -1
let sampled_low = -1
meas tran req_first when v(req)=$&half rise=1
meas tran sampled_first when v(sampled)=$&half rise=1
meas tran sampled_low when v(sampled)=$&half fall=1 td=$&decision
meas tran req_toggle when v(req)=$&half rise=1 td=$&decision
meas tran sampled_toggle when v(sampled)=$&half rise=1 td=$&decision

let missing = 0
if req_first < start
  echo "error: the first request did not rise"
  let missing = missing + 1
end
if sampled_first < req_first
  echo "error: the settling delay did not trip on the first request"
  let missing = missing + 1
end
if sampled_first > lsb_at
  echo "error: the first trip came after the code left 272"
  let missing = missing + 1
end
if sampled_low < decision
  echo "error: the settling delay did not reset at the decision"
  let missing = missing + 1
end
if req_toggle < decision
  echo "error: the toggle request did not rise"
  let missing = missing + 1
end
if sampled_toggle < req_toggle
  echo "error: the settling delay did not trip on the toggle request"
  let missing = missing + 1
end
if missing > 0
  echo "residue_first_lsb = failed: a trip was missing"
  echo "residue_toggle_lsb = failed: a trip was missing"
  echo "lsb_uv = failed: a trip was missing"
  quit 1
end

* PAD DIFFERENCE
* Finals are taken at the end of each code's hold, and again 1 us earlier to show that the pads
* had stopped moving. The pads float, so a final also carries their leakage droop over the hold,
* which final_drift_lsb gives per microsecond.
let at_first_final = lsb_at - 1n
let at_lsb_final = approach - 1n
let at_toggle_final = stop - 1n
let at_approach_final = decision - 1n
let first_trip = 0
let toggle_trip = 0
let first_final = 0
let lsb_final = 0
let approach_final = 0
let toggle_final = 0
let first_early = 0
let lsb_early = 0
let toggle_early = 0
meas tran first_trip find pad_difference at=$&sampled_first
meas tran toggle_trip find pad_difference at=$&sampled_toggle
meas tran first_final find pad_difference at=$&at_first_final
meas tran lsb_final find pad_difference at=$&at_lsb_final
meas tran approach_final find pad_difference at=$&at_approach_final
meas tran toggle_final find pad_difference at=$&at_toggle_final
let at_first_final = at_first_final - 1u
let at_lsb_final = at_lsb_final - 1u
let at_toggle_final = at_toggle_final - 1u
meas tran first_early find pad_difference at=$&at_first_final
meas tran lsb_early find pad_difference at=$&at_lsb_final
meas tran toggle_early find pad_difference at=$&at_toggle_final

let reached = time[length(time) - 1]
if reached < stop - 2n
  echo "residue_first_lsb = failed: the run ended early"
  echo "residue_toggle_lsb = failed: the run ended early"
  echo "lsb_uv = failed: the run ended early"
  quit 1
end

* A code step up lifts pad 1 and lowers pad 2, so the LSB must come out positive.
let lsb = lsb_final - first_final
if lsb <= 0
  echo "residue_first_lsb = failed: the one-LSB step did not raise the pad difference"
  echo "residue_toggle_lsb = failed: the one-LSB step did not raise the pad difference"
  echo "lsb_uv = failed: the one-LSB step did not raise the pad difference"
  quit 1
end

* FIGURES
let lsb_uv = lsb * 1e6
let residue_first_signed = (first_trip - first_final) / lsb
let residue_toggle_signed = (toggle_trip - toggle_final) / lsb
let residue_first_lsb = abs(residue_first_signed)
let residue_toggle_lsb = abs(residue_toggle_signed)
let settle_first_ns = (sampled_first - req_first) * 1e9
let settle_toggle_ns = (sampled_toggle - req_toggle) * 1e9
let drift_first = abs(first_final - first_early) / lsb
let drift_lsb = abs(lsb_final - lsb_early) / lsb
let drift_toggle = abs(toggle_final - toggle_early) / lsb
let final_drift_lsb = drift_first
if drift_lsb > final_drift_lsb
  let final_drift_lsb = drift_lsb
end
if drift_toggle > final_drift_lsb
  let final_drift_lsb = drift_toggle
end
let toggle_step_lsb = (toggle_final - approach_final) / lsb

echo "residue_first_lsb = $&residue_first_lsb"
echo "residue_toggle_lsb = $&residue_toggle_lsb"
echo "lsb_uv = $&lsb_uv"
echo "settle_first_ns = $&settle_first_ns"
echo "settle_toggle_ns = $&settle_toggle_ns"
echo "residue_first_signed_lsb = $&residue_first_signed"
echo "residue_toggle_signed_lsb = $&residue_toggle_signed"
echo "final_drift_lsb = $&final_drift_lsb"
echo "toggle_step_lsb = $&toggle_step_lsb"
.endc

.end
