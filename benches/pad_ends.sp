Lowest pad voltage when pull falls at the ends of the code range

.param vdd=1.2 vref=1.0

* SCHEDULE
* Two conversions, code 543 and then code 0. In each the reset opens, pull rises one tracker tick
* later, holds long enough for the pads to settle, and falls. The reset closes after the shortest
* drain of any corner (delay_short, delay_settle and delay_short again at ff_hot, 74 ns). The pads
* reach their lowest within about 15 ns of pull falling, so the closing does not set the figure.
.param open1=200n open2=1000n
.param tick=10n hold=300n drain=74n
.param edge=0.1n
.param pull1={open1 + tick} fall1={pull1 + hold} close1={fall1 + drain}
.param pull2={open2 + tick} fall2={pull2 + hold} close2={fall2 + drain}
.param code_change={(close1 + open2) / 2}
.param stop={close2 + 200n}

* SENSORS IN PF
* The largest pad of the range sits on the side whose plates are all driven, pad 1 at code 543 and
* pad 2 at code 0. Its partner is the largest too, because the partner's own dip grows with its
* sensor while the driven pad's does not depend on the partner. The finger's 0.5 pF comes on top.
.param sensor1=14.6 sensor2=14.6

* SUPPLIES
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 10
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* SENSORS
Rpad1 pad1 s1 1k
Rpad2 pad2 s2 1k
Csensor1 s1 0 {sensor1 * 1p}
Csensor2 s2 0 {sensor2 * 1p}

* FINGER
* The fixture's finger coupling with its noise sources at rest.
Cfinger1 finger1 s1 0.5p
Cfinger2 finger2 s2 0.5p
Rfinger1 finger1 0 10k
Rfinger2 finger2 0 10k
Csmooth1 finger1 0 10p
Csmooth2 finger2 0 10p

* ANALOG BLOCKS
* The comparator is never clocked, so it loads the pads in its reset phase only.
xfront pad1 pad2 reset pull vref vdd 0 pad_frontend
xcoarse pad1 pad2 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 cdac_coarse
xfine pad1 pad2 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 0 cdac_fine
xdriver code_n_9 code_n_8 code_n_7 code_n_6 code_n_5 code_n_4 code_n_3 code_n_2 code_n_1 code_n_0 pull
+ c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0
+ vref vdd 0 cdac_driver
xcomp pad1 pad2 clk outp outn vdd 0 comparator

* CONTROL
* Each source stands for the logic's inverted output, and a kit inverter restores the bit.
Vreset reset_bar 0 pwl(0 0 {open1} 0 {open1 + edge} {vdd} {close1} {vdd} {close1 + edge} 0
+ {open2} 0 {open2 + edge} {vdd} {close2} {vdd} {close2 + edge} 0)
Vpull pull_bar 0 pwl(0 {vdd} {pull1} {vdd} {pull1 + edge} 0 {fall1} 0 {fall1 + edge} {vdd}
+ {pull2} {vdd} {pull2 + edge} 0 {fall2} 0 {fall2 + edge} {vdd})
Vstrobe strobe_bar 0 dc {vdd}
xireset reset reset_bar vdd 0 sg13g2_inv_1
xipull pull pull_bar vdd 0 sg13g2_inv_2
xistrobe clk strobe_bar vdd 0 sg13g2_inv_2

* CODE
* 543 (coarse 15, fine 63) for the first conversion and 0 for the second, changed while the pads are
* grounded. Each source stands for the logic's code pin, and a kit inverter hands cdac_driver the
* inverted bit.
Vcode code 0 pwl(0 {vdd} {code_change} {vdd} {code_change + edge} 0)
xic3 code_n_9 code vdd 0 sg13g2_inv_1
xic2 code_n_8 code vdd 0 sg13g2_inv_1
xic1 code_n_7 code vdd 0 sg13g2_inv_1
xic0 code_n_6 code vdd 0 sg13g2_inv_1
xif5 code_n_5 code vdd 0 sg13g2_inv_1
xif4 code_n_4 code vdd 0 sg13g2_inv_1
xif3 code_n_3 code vdd 0 sg13g2_inv_1
xif2 code_n_2 code vdd 0 sg13g2_inv_1
xif1 code_n_1 code vdd 0 sg13g2_inv_1
xif0 code_n_0 code vdd 0 sg13g2_inv_1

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
XCWclk clk 0 cparasitic c=10f
XCWoutp outp 0 cparasitic c=5f
XCWoutn outn 0 cparasitic c=5f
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

.csparam half={vdd / 2} open1={open1} open2={open2} fall1={fall1} fall2={fall2} stop={stop}
.csparam vref_high={0.9 * vref} vref_low={0.1 * vref}

.control
save v(pad1) v(pad2) v(pull) v(reset) v(c1_3) v(c2_3) v(xfront.zbot1) v(xfront.zbot2)
tran 0.1n $&stop

* EVENTS
* A failed measure keeps the value that it had, so each starts at -1.
let pull_fall1 = -1
let pull_fall2 = -1
let reset_close1 = -1
let reset_close2 = -1
let zbot_high = -1
let zbot_low = -1
let plate_high = -1
let plate_low = -1
meas tran pull_fall1 when v(pull)=$&half fall=1 td=$&open1
meas tran pull_fall2 when v(pull)=$&half fall=1 td=$&open2
meas tran reset_close1 when v(reset)=$&half rise=1 td=$&fall1
meas tran reset_close2 when v(reset)=$&half rise=1 td=$&fall2
meas tran zbot_high when v(xfront.zbot1)=$&vref_high fall=1 td=$&fall1
meas tran zbot_low when v(xfront.zbot1)=$&vref_low fall=1 td=$&fall1
meas tran plate_high when v(c1_3)=$&vref_high fall=1 td=$&fall1
meas tran plate_low when v(c1_3)=$&vref_low fall=1 td=$&fall1

let missing = 0
if pull_fall1 < open1
  echo "error: pull did not fall in the conversion at code 543"
  let missing = missing + 1
end
if pull_fall2 < open2
  echo "error: pull did not fall in the conversion at code 0"
  let missing = missing + 1
end
if reset_close1 < pull_fall1
  echo "error: the reset did not close after the conversion at code 543"
  let missing = missing + 1
end
if reset_close2 < pull_fall2
  echo "error: the reset did not close after the conversion at code 0"
  let missing = missing + 1
end
if zbot_high < fall1 or zbot_low < zbot_high or zbot_low > open2
  echo "error: Cz's bottom plate did not fall at code 543"
  let missing = missing + 1
end
if plate_high < fall1 or plate_low < plate_high or plate_low > open2
  echo "error: coarse bit 3's side 1 plate did not fall at code 543"
  let missing = missing + 1
end
let reached = time[length(time) - 1]
if reached < stop - 2n
  echo "error: the run ended early"
  let missing = missing + 1
end
if missing > 0
  echo "pad_min_mv = failed: an event was missing"
  quit 1
end

* PAD MINIMA
* Each from the fall of pull to the next opening of the reset, or to the end of the run. A minimum
* that is not found keeps its start, which no pad can reach.
let pad1_543 = 10
let pad2_543 = 10
let pad1_0 = 10
let pad2_0 = 10
meas tran pad1_543 min v(pad1) from=$&pull_fall1 to=$&open2
meas tran pad2_543 min v(pad2) from=$&pull_fall1 to=$&open2
meas tran pad1_0 min v(pad1) from=$&pull_fall2 to=$&stop
meas tran pad2_0 min v(pad2) from=$&pull_fall2 to=$&stop
if max(max(pad1_543, pad2_543), max(pad1_0, pad2_0)) > 5
  echo "pad_min_mv = failed: a pad minimum was not found"
  quit 1
end

* FIGURES
let pad_min_543_mv = min(pad1_543, pad2_543) * 1000
let pad_min_0_mv = min(pad1_0, pad2_0) * 1000
let pad_min_mv = min(pad_min_543_mv, pad_min_0_mv)
let zbot_fall_ns = (zbot_low - zbot_high) * 1e9
let plate_fall_ns = (plate_low - plate_high) * 1e9
echo "pad_min_mv = $&pad_min_mv"
echo "pad_min_543_mv = $&pad_min_543_mv"
echo "pad_min_0_mv = $&pad_min_0_mv"
echo "zbot_fall_ns = $&zbot_fall_ns"
echo "plate_fall_ns = $&plate_fall_ns"
.endc

.end
