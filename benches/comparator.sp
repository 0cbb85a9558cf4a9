comparator decision time at the common-mode ends and at 0.40 vref, and energy per decision

.param vdd=1.2 vref=1.0
.include ../cells/comparator.sp

.param vdiff=0.4m
.param cmlow=0.30 cmhigh=0.65
.param cmpad={0.40*vref} $ pad common mode at the largest pad sum

* SUPPLIES
Vlogic logic_src 0 {vdd}
Rlogic logic_src vdd_logic 10
Vdd1 sup1 0 {vdd}
Rdd1 sup1 vdd1 10
Vdd2 sup2 0 {vdd}
Rdd2 sup2 vdd2 10
Vdd3 sup3 0 {vdd}
Rdd3 sup3 vdd3 10
Vdd4 sup4 0 {vdd}
Rdd4 sup4 vdd4 10
Vdd5 sup5 0 {vdd}
Rdd5 sup5 vdd5 10
Vdd6 sup6 0 {vdd}
Rdd6 sup6 vdd6 10

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 50n 100n)
Xbclk1 clk1 clk_src vdd_logic 0 sg13g2_buf_1
Xbclk2 clk2 clk_src vdd_logic 0 sg13g2_buf_1
Xbclk3 clk3 clk_src vdd_logic 0 sg13g2_buf_1
Xbclk4 clk4 clk_src vdd_logic 0 sg13g2_buf_1
Xbclk5 clk5 clk_src vdd_logic 0 sg13g2_buf_1
Xbclk6 clk6 clk_src vdd_logic 0 sg13g2_buf_1

* PADS
* Cases 1 and 2 sit at the low common-mode end, cases 3 and 4 at the high end, and cases 5
* and 6 at 0.40 vref of the corner. The odd cases have inp above inn, so outp must win there
* and outn in the even cases.
Vp1 srcp1 0 {cmlow + vdiff/2}
Vn1 srcn1 0 {cmlow - vdiff/2}
Vp2 srcp2 0 {cmlow - vdiff/2}
Vn2 srcn2 0 {cmlow + vdiff/2}
Vp3 srcp3 0 {cmhigh + vdiff/2}
Vn3 srcn3 0 {cmhigh - vdiff/2}
Vp4 srcp4 0 {cmhigh - vdiff/2}
Vn4 srcn4 0 {cmhigh + vdiff/2}
Vp5 srcp5 0 {cmpad + vdiff/2}
Vn5 srcn5 0 {cmpad - vdiff/2}
Vp6 srcp6 0 {cmpad - vdiff/2}
Vn6 srcn6 0 {cmpad + vdiff/2}
Rp1 srcp1 inp1 1k
Rn1 srcn1 inn1 1k
Rp2 srcp2 inp2 1k
Rn2 srcn2 inn2 1k
Rp3 srcp3 inp3 1k
Rn3 srcn3 inn3 1k
Rp4 srcp4 inp4 1k
Rn4 srcn4 inn4 1k
Rp5 srcp5 inp5 1k
Rn5 srcn5 inn5 1k
Rp6 srcp6 inp6 1k
Rn6 srcn6 inn6 1k
Cp1 inp1 0 15p
Cn1 inn1 0 15p
Cp2 inp2 0 15p
Cn2 inn2 0 15p
Cp3 inp3 0 15p
Cn3 inn3 0 15p
Cp4 inp4 0 15p
Cn4 inn4 0 15p
Cp5 inp5 0 15p
Cn5 inn5 0 15p
Cp6 inp6 0 15p
Cn6 inn6 0 15p

* COMPARATORS
Xcmp1 inp1 inn1 clk1 outp1 outn1 vdd1 0 comparator
Xcmp2 inp2 inn2 clk2 outp2 outn2 vdd2 0 comparator
Xcmp3 inp3 inn3 clk3 outp3 outn3 vdd3 0 comparator
Xcmp4 inp4 inn4 clk4 outp4 outn4 vdd4 0 comparator
Xcmp5 inp5 inn5 clk5 outp5 outn5 vdd5 0 comparator
Xcmp6 inp6 inn6 clk6 outp6 outn6 vdd6 0 comparator

* LOADS
Xlp1 loadp1 outp1 vdd_logic 0 sg13g2_buf_1
Xln1 loadn1 outn1 vdd_logic 0 sg13g2_buf_1
Xlp2 loadp2 outp2 vdd_logic 0 sg13g2_buf_1
Xln2 loadn2 outn2 vdd_logic 0 sg13g2_buf_1
Xlp3 loadp3 outp3 vdd_logic 0 sg13g2_buf_1
Xln3 loadn3 outn3 vdd_logic 0 sg13g2_buf_1
Xlp4 loadp4 outp4 vdd_logic 0 sg13g2_buf_1
Xln4 loadn4 outn4 vdd_logic 0 sg13g2_buf_1
Xlp5 loadp5 outp5 vdd_logic 0 sg13g2_buf_1
Xln5 loadn5 outn5 vdd_logic 0 sg13g2_buf_1
Xlp6 loadp6 outp6 vdd_logic 0 sg13g2_buf_1
Xln6 loadn6 outn6 vdd_logic 0 sg13g2_buf_1

.csparam supply={vdd}
.csparam padcm={cmpad}

.control
* A decision rests on a few hundred microvolts between the integrating nodes, and the default
* reltol of 1e-3 alone shifts the offset by 4 mV, so the tolerance is set here as well.
option reltol=1e-4
save clk1 clk2 clk3 clk4 clk5 clk6 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6
save i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6)
tran 20p 230n

* The first clock cycle starts from the idle operating point, so it is the first decision after
* sleep, and the second is a decision in a running conversion. Each tdec figure is the slower
* of the two. A measure that misses its event leaves its sentinel, and the case then counts as
* a failure and prints 999.
let half = supply/2
let failures = 0
foreach case 1 2 3 4 5 6
  let tdec$case = 0
  foreach cycle 1 2
    let tclk = -1
    let tout = -1
    let wrong = -1
    let window = 100n*($cycle - 1) + 15n
    let close = window + 55n
    meas tran tclk when v(clk$case)=$&half rise=$cycle
    if $case = 1 or $case = 3 or $case = 5
      meas tran tout when v(outp$case)=$&half rise=1 td=$&tclk
      meas tran wrong max v(outn$case) from=$&window to=$&close
    else
      meas tran tout when v(outn$case)=$&half rise=1 td=$&tclk
      meas tran wrong max v(outp$case) from=$&window to=$&close
    end
    if tclk < 0 or tout < tclk or tout > close or wrong < 0 or wrong > half
      let failures = failures + 1
      let tdec$case = 999
    else
      let delay = (tout - tclk)*1e9
      if delay > tdec$case
        let tdec$case = delay
      end
    end
  end

  * both outputs low in the reset phase between the two decisions
  let resetp = 2*supply
  let resetn = 2*supply
  meas tran resetp max v(outp$case) from=80n to=118n
  meas tran resetn max v(outn$case) from=80n to=118n
  if resetp > half or resetn > half
    let failures = failures + 1
  end

  * energy over the second clock period, and idle current before the first edge
  let charge = 0
  let idle = 0
  meas tran charge integ i(vdd$case) from=115n to=215n
  meas tran idle avg i(vdd$case) from=5n to=19n
  let energy$case = -charge*supply*1e15
  let leak$case = -idle*1e9
end

echo "tdec_cm030_pos_ns = $&tdec1"
echo "tdec_cm030_neg_ns = $&tdec2"
echo "tdec_cm065_pos_ns = $&tdec3"
echo "tdec_cm065_neg_ns = $&tdec4"
echo "tdec_cm040vref_pos_ns = $&tdec5"
echo "tdec_cm040vref_neg_ns = $&tdec6"
echo "energy_cm030_fj = $&energy1"
echo "energy_cm065_fj = $&energy3"
echo "energy_cm040vref_fj = $&energy5"
let padcm_mv = padcm*1e3
echo "cm040vref_mv = $&padcm_mv"
echo "idle_current_na = $&leak1"
echo "decision_failures = $&failures"
.endc

.end
